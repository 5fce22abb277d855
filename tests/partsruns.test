# CPU cost of the regulator's benches with the extracted parts in place of
# their subcircuits (tools/parts_runs.py), on a made-up bench: a divider part
# whose extraction adds 1 kohm to its upper arm
proc partsrun {args} { runcmd python3 tools/parts_runs.py {*}$args }

set pcases tests/cases/partsruns
set pout [file join [tcltest::temporaryDirectory] partsruns]

# by hand: 2 V x 1k / 2k = 1 V on the schematic, 2 V x 1k / 3k = 0.667 V with
# the extraction; the 4 V run (ss 27 C) is not the tt 27 C one and is not run
test partsruns-hand "the swapped part gives the divider worked out by hand, at tt 27 C only" -body {
    lassign [partsrun $pcases/spec $pcases/extracted $pout] status out
    set lines [lsearch -all -inline -glob [split $out \n] "parts_runs: bench vo:*"]
    list $status [llength [lsearch -all -glob [split $out \n] "| bench | tt_27_a |*"]] $lines
} -result {0 1 {{parts_runs: bench vo: schematic 1.000000e+00, parts 6.666667e-01}}}

# by hand: 4 V x 1k / 2k = 2 V and 4 V x 1k / 3k = 1.333 V at the named run
test partsruns-point "--point runs only the run that it names" -body {
    lassign [partsrun $pcases/spec $pcases/extracted $pout --point bench/ss_27_a] status out
    list $status [lsearch -all -inline -glob [split $out \n] "parts_runs: bench vo:*"] \
        [llength [lsearch -all -glob [split $out \n] "*tt_27_a*"]]
} -result {0 {{parts_runs: bench vo: schematic 2.000000e+00, parts 1.333333e+00}} 0}
test partsruns-point-bad "a --point that names no run fails" -body {
    lassign [partsrun $pcases/spec $pcases/extracted $pout --point bench/nokit_27] status out
    list $status [lindex [split $out \n] end]
} -result {2 {parts_runs: cannot run: --point bench/nokit_27: no such run under tests/cases/partsruns/spec}}
test partsruns-estimate "the estimate counts every run of the bench at its tt 27 C cost" -body {
    lassign [partsrun $pcases/spec $pcases/extracted $pout] status out
    regexp -line {^parts_runs: every run of \S+ at its bench's tt 27 C cost: (\d+) runs,} $out -> runs
    set runs
} -result 2

proc prcase {name edit} {
    set dir [file join $::pout cases $name]
    file delete -force $dir
    file mkdir $dir
    file copy $::pcases/spec $::pcases/extracted $dir
    uplevel 1 [list set dir $dir]
    uplevel 1 $edit
    return $dir
}
proc prwrite {path from to} {
    set f [open $path]; set text [read $f]; close $f
    set f [open $path w]; puts -nonewline $f [regsub -all -line $from $text $to]; close $f
}
foreach {case edit want} {
    noruns    { file delete -force $dir/spec }                              {*spec: no such folder}
    noparts   { file delete $dir/extracted/ldo_half.spice }                 {*extracted: no extracted part of ldo}
    nobench   { file delete -force $dir/spec/bench }                        {*spec: no bench}
    notypical { file delete -force $dir/spec/bench/tt_27_a }                {*spec/bench: no run at tt 27 C}
    nocell    { prwrite $dir/spec/bench/tt_27_a/cells.spice {ldo_half} {ldo_whole} } {the cells hold no subcircuit ldo_half}
    ports     { prwrite $dir/extracted/ldo_half.spice {^.subckt ldo_half A Y G$} {.subckt ldo_half Y A G} } {ldo_half: the extracted ports Y A G are not the schematic's A Y G}
    nocells   { file delete $dir/spec/bench/tt_27_a/cells.spice }       {*tt_27_a: cells.spice: No such file or directory}
    garbled   { prwrite $dir/spec/bench/tt_27_a/run.sp {^VIN IN 0 2$} {VIN IN 0 two volts} } {*ngspice failed, see its run.log}
} {
    test partsruns-cannot-$case "$case: exit 2" -body {
        set dir [prcase $case $edit]
        lassign [partsrun $dir/spec $dir/extracted $dir/out] status out
        list $status [lindex [split $out \n] end]
    } -match glob -result [list 2 "parts_runs: cannot run: $want"]
}
test partsruns-noargs "no arguments: the usage, exit 2" -body {
    lassign [partsrun] status out
    list $status [lindex [split $out \n] 0]
} -match glob -result {2 {usage: python3 tools/parts_runs.py*}}
test partsruns-top "the top cell's ldo.spice is taken, another name that is not ldo_* is not" -body {
    set dir [file join $pout names]
    file delete -force $dir
    file mkdir $dir/top $dir/other
    file copy $pcases/extracted/ldo_half.spice $dir/top/ldo.spice
    file copy $pcases/extracted/ldo_half.spice $dir/other/ldox.spice
    list [lindex [partsrun $pcases/spec $dir/top $dir/out --point bench/tt_27_a] 0] \
         [lindex [split [lindex [partsrun $pcases/spec $dir/other $dir/out] 1] \n] end]
} -match glob -result {0 {parts_runs: cannot run: */other: no extracted part of ldo}}
