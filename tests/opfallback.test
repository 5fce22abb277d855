# run folders of hand-written logs: each run is {PATH CASE}, CASE a log in
# tests/cases/opfallback, "empty" for an empty log, "binary" for one of NUL
# bytes, "deck" for a deck with no log or "" for the folder alone
proc optree {name runs} {
    set top [file join [tcltest::temporaryDirectory] opfallback_$name]
    file delete -force $top
    file mkdir $top
    foreach {path case} $runs {
        file mkdir $top/$path
        switch -- $case {
            "" {}
            empty { close [open $top/$path/run.log w] }
            binary {
                set f [open $top/$path/run.log wb]
                puts -nonewline $f [string repeat \0 64]
                close $f
            }
            deck { close [open $top/$path/run.sp w] }
            default { file copy [file join $::testdir cases opfallback $case.txt] $top/$path/run.log }
        }
    }
    return $top
}

# {exit-status output} with each folder's path written as its name in capitals
proc opcheck {args} {
    lassign [runcmd python3 tools/op_fallback.py {*}$args] status out
    foreach top $args { set out [string map [list $top [string toupper [file tail $top]]] $out] }
    return [list $status $out]
}

test opfallback-clean "runs that reached an operating point without the fallback pass" -body {
    opcheck [optree clean {spec/step/tt_27 clean  spec/dropout/ff_125_iload_0.02 clean}]
} -result {0 {op_fallback: logs read 2, fell back 0, cannot be judged 0, under faults/ and not read 0}}
test opfallback-one "one run that fell back fails and is named" -body {
    opcheck [optree one {spec/dropout/tt_27 clean  spec/startup/ss_m40_vdd_3.0 fallback  spec/vout/tt_27 clean}]
} -result {1 {OPFALLBACK_ONE: spec/startup/ss_m40_vdd_3.0: transient operating point
op_fallback: logs read 3, fell back 1, cannot be judged 0, under faults/ and not read 0}}
test opfallback-first "a fallback in the first run of a folder is found" -body {
    opcheck [optree first {spec/a/tt_27 fallback  spec/b/tt_27 clean  spec/c/tt_27 clean}]
} -result {1 {OPFALLBACK_FIRST: spec/a/tt_27: transient operating point
op_fallback: logs read 3, fell back 1, cannot be judged 0, under faults/ and not read 0}}
test opfallback-last "a fallback in the last run of a folder is found" -body {
    opcheck [optree last {spec/a/tt_27 clean  spec/b/tt_27 clean  spec/c/tt_27 fallback}]
} -result {1 {OPFALLBACK_LAST: spec/c/tt_27: transient operating point
op_fallback: logs read 3, fell back 1, cannot be judged 0, under faults/ and not read 0}}
test opfallback-failed "a transient fallback that itself failed still fails" -body {
    opcheck [optree failed {spec/startup/ss_m40 fallback_failed}]
} -result {1 {OPFALLBACK_FAILED: spec/startup/ss_m40: transient operating point
op_fallback: logs read 1, fell back 1, cannot be judged 0, under faults/ and not read 0}}
test opfallback-faults "a fallback or an empty log under faults/ is not read" -body {
    opcheck [optree faults {
        spec/flip/tt_27 clean
        faults/ls_pmos_4x/spec/flip/tt_27 fallback  faults/ls_pmos_4x/spec/flip/ss_m40 empty
    }]
} -result {0 {op_fallback: logs read 1, fell back 0, cannot be judged 0, under faults/ and not read 2}}

# two folders with the fallback in one of them, in both orders
test opfallback-second "two folders, the fallback in the second" -body {
    opcheck [optree ls {spec/flip/tt_27 clean}] [optree ldo {spec/startup/ss_m40 fallback}]
} -result {1 {OPFALLBACK_LDO: spec/startup/ss_m40: transient operating point
op_fallback: logs read 2, fell back 1, cannot be judged 0, under faults/ and not read 0}}
test opfallback-first-folder "two folders, the fallback in the first" -body {
    opcheck [optree ldo {spec/startup/ss_m40 fallback}] [optree ls {spec/flip/tt_27 clean}]
} -result {1 {OPFALLBACK_LDO: spec/startup/ss_m40: transient operating point
op_fallback: logs read 2, fell back 1, cannot be judged 0, under faults/ and not read 0}}
test opfallback-both-folders "two folders that both fall back name a run in each" -body {
    opcheck [optree ls {spec/flip/ff_m40 fallback}] [optree ldo {spec/startup/ss_m40 fallback}]
} -result {1 {OPFALLBACK_LS: spec/flip/ff_m40: transient operating point
OPFALLBACK_LDO: spec/startup/ss_m40: transient operating point
op_fallback: logs read 2, fell back 2, cannot be judged 0, under faults/ and not read 0}}

set unfinished "the log does not end with 'Note: Simulation executed from .control section', so ngspice did not finish"
foreach {case make want} {
    missing    {file join [tcltest::temporaryDirectory] opfallback_none}
               {2 {op_fallback: OPFALLBACK_NONE: no such folder
op_fallback: logs read 0, fell back 0, cannot be judged 1, under faults/ and not read 0}}
    nospec     {optree nospec {netlists {}}}
               {2 {op_fallback: OPFALLBACK_NOSPEC: no spec/ folder, so no bench was run there
op_fallback: logs read 0, fell back 0, cannot be judged 1, under faults/ and not read 0}}
    emptyspec  {optree emptyspec {spec {}}}
               {2 {op_fallback: OPFALLBACK_EMPTYSPEC: no run.log under spec/
op_fallback: logs read 0, fell back 0, cannot be judged 1, under faults/ and not read 0}}
    faultsonly {optree faultsonly {spec {}  faults/no_miller/spec/stb/tt_27 clean}}
               {2 {op_fallback: OPFALLBACK_FAULTSONLY: no run.log under spec/
op_fallback: logs read 0, fell back 0, cannot be judged 1, under faults/ and not read 1}}
    empty      {optree empty {spec/step/tt_27 clean  spec/step/ff_125 empty}}
               {2 {op_fallback: OPFALLBACK_EMPTY/spec/step/ff_125: the log is empty
op_fallback: logs read 2, fell back 0, cannot be judged 1, under faults/ and not read 0}}
    binary     {optree binary {spec/step/ff_125 binary}}
               {2 {op_fallback: OPFALLBACK_BINARY/spec/step/ff_125: the log is not text
op_fallback: logs read 1, fell back 0, cannot be judged 1, under faults/ and not read 0}}
    truncated  {optree truncated {spec/step/ff_125 truncated  spec/step/tt_27 clean}}
               {2 {op_fallback: OPFALLBACK_TRUNCATED/spec/step/ff_125: UNFINISHED
op_fallback: logs read 2, fell back 0, cannot be judged 1, under faults/ and not read 0}}
    afternote  {optree afternote {spec/stb/tt_27 after_note}}
               {2 {op_fallback: OPFALLBACK_AFTERNOTE/spec/stb/tt_27: UNFINISHED
op_fallback: logs read 1, fell back 0, cannot be judged 1, under faults/ and not read 0}}
    noanalysis {optree noanalysis {spec/vout/tt_27 no_analysis}}
               {2 {op_fallback: OPFALLBACK_NOANALYSIS/spec/vout/tt_27: the log shows no analysis
op_fallback: logs read 1, fell back 0, cannot be judged 1, under faults/ and not read 0}}
    deck       {optree deck {spec/step/tt_27 clean  spec/step/ff_125 deck}}
               {2 {op_fallback: OPFALLBACK_DECK/spec/step/ff_125: a deck with no log, the run never started or was stopped
op_fallback: logs read 1, fell back 0, cannot be judged 1, under faults/ and not read 0}}
} {
    test opfallback-bad-$case "a folder or log that cannot be judged fails: $case" -body {
        opcheck [eval $make]
    } -result [string map [list UNFINISHED $unfinished] $want]
}

# a folder that cannot be judged outweighs a clean one and a fallback, in
# either order
test opfallback-bad-second "a missing second folder fails" -body {
    opcheck [optree good {spec/flip/tt_27 clean}] [file join [tcltest::temporaryDirectory] opfallback_none]
} -result {2 {op_fallback: OPFALLBACK_NONE: no such folder
op_fallback: logs read 1, fell back 0, cannot be judged 1, under faults/ and not read 0}}
test opfallback-bad-first "a truncated log in the first folder fails beside a fallback in the second" -body {
    opcheck [optree cut {spec/flip/tt_27 truncated}] [optree ldo {spec/startup/ss_m40 fallback}]
} -result [list 2 "OPFALLBACK_LDO: spec/startup/ss_m40: transient operating point
op_fallback: OPFALLBACK_CUT/spec/flip/tt_27: $unfinished
op_fallback: logs read 2, fell back 1, cannot be judged 1, under faults/ and not read 0"]
test opfallback-bad-cut-fallback "a truncated log that fell back is named and cannot be judged" -body {
    set top [optree cutfall {spec/startup/ss_m40 fallback}]
    set f [open $top/spec/startup/ss_m40/run.log]
    set text [read $f]
    close $f
    set f [open $top/spec/startup/ss_m40/run.log w]
    puts -nonewline $f [string range $text 0 [string first "No. of Data Rows" $text]-1]
    close $f
    opcheck $top
} -result [list 2 "OPFALLBACK_CUTFALL: spec/startup/ss_m40: transient operating point
op_fallback: OPFALLBACK_CUTFALL/spec/startup/ss_m40: $unfinished
op_fallback: logs read 1, fell back 1, cannot be judged 1, under faults/ and not read 0"]
test opfallback-usage "no folder at all fails" -body {
    opcheck
} -match glob -result {2 {op_fallback: usage: *}}
test opfallback-option "an option fails" -body {
    opcheck -v
} -match glob -result {2 {op_fallback: usage: *}}

# ngspice's own log of a fallback: a current source into a bare capacitor has
# no DC solution, so every method before the transient one fails
test opfallback-ngspice "the installed ngspice's log of a fallback is caught" -body {
    set top [optree ngspice {spec/op/tt_27 {}}]
    set run $top/spec/op/tt_27
    set f [open $run/run.sp w]
    puts $f "* no dc path\ni1 0 1 1\nc1 1 0 1n\nr2 2 0 1k\nv2 2 0 1\n.control\ntran 1u 10u\n.endc\n.end"
    close $f
    exec ngspice -b $run/run.sp >& $run/run.log
    opcheck $top
} -result {1 {OPFALLBACK_NGSPICE: spec/op/tt_27: transient operating point
op_fallback: logs read 1, fell back 1, cannot be judged 0, under faults/ and not read 0}}
