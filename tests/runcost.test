# run folders with set times: each run is {CHECK/BENCH/POINT deck-time log-time},
# a log time of "" leaves the log out
proc costtree {name runs} {
    set top [file join [tcltest::temporaryDirectory] runcost_$name]
    file delete -force $top
    file mkdir $top
    foreach {path deck log} $runs {
        file mkdir $top/$path
        close [open $top/$path/run.sp w]
        file mtime $top/$path/run.sp $deck
        if {$log ne ""} {
            close [open $top/$path/run.log w]
            file mtime $top/$path/run.log $log
        }
    }
    return $top
}
proc cost {args} { runcmd python3 tools/run_cost.py {*}$args }

# one row of the table: {runs seconds s/run max}
proc costrow {out check bench} {
    foreach line [split $out \n] {
        if {[lindex $line 1] eq $check && [lindex $line 2] eq $bench} { return [lrange $line 3 end] }
    }
    return "no row $check $bench"
}

test runcost-sum "runs, seconds, mean and longest of each check and bench" -body {
    set top [costtree sum {
        spec/flip/a 1000 1002  spec/flip/b 1000 1004  spec/off/a 1000 1001
        faults/ls_pmos_4x/spec/flip/a 2000 2003
    }]
    lassign [cost $top] status out
    list $status [costrow $out spec flip] [costrow $out spec off] [costrow $out faults/ls_pmos_4x/spec flip] \
        [lrange [lindex [split $out \n] end] 1 end]
} -result {0 {2 6.0 3.00 4.00} {1 1.0 1.00 1.00} {1 3.0 3.00 3.00} {4 10.0 2.50}}
test runcost-longest-first "the longest run is found when it comes first" -body {
    lassign [cost [costtree first {spec/step/a 0 9  spec/step/b 0 2}]] status out
    list $status [costrow $out spec step]
} -result {0 {2 11.0 5.50 9.00}}
test runcost-longest-last "the longest run is found when it comes last" -body {
    lassign [cost [costtree last {spec/step/a 0 2  spec/step/b 0 9}]] status out
    list $status [costrow $out spec step]
} -result {0 {2 11.0 5.50 9.00}}
test runcost-two "two folders each get their rows" -body {
    set one [costtree one {spec/iq/a 0 1}]
    set two [costtree two {spec/iq/a 0 3}]
    lassign [cost $one $two] status out
    list $status [llength [lsearch -all -glob [split $out \n] "*spec *iq *"]] [lrange [lindex [split $out \n] end] 1 end]
} -result {0 2 {2 4.0 2.00}}
foreach {case make want} {
    nolog     {costtree nolog {spec/flip/a 0 ""}}            {2 {run_cost: */spec/flip/a: a deck with no log, *}}
    backwards {costtree backwards {spec/flip/a 10 5}}        {2 {run_cost: */spec/flip/a: the log is older than its deck}}
    empty     {costtree empty {}}                            {2 {run_cost: *: no run folder (run.sp and run.log) under it}}
    shallow   {costtree shallow {a 0 1}}                     {2 {run_cost: */a: not CHECK/BENCH/POINT under *}}
    missing   {set x build/tests/no_such_folder}         {2 {run_cost: build/tests/no_such_folder: no such folder}}
    option    {set x -x}                                 {2 {run_cost: usage: *}}
} {
    test runcost-bad-$case "a folder that cannot be read fails: $case" -body {
        cost [eval $make]
    } -match glob -result $want
}
test runcost-none "no folder at all fails" -body {
    cost
} -match glob -result {2 {run_cost: usage: *}}

# the time between deck and log against the CPU time of the same deck run
# again alone: the one run of the step bench at tt 27 C
test runcost-cpu "a run's seconds from its folder agree with its CPU time run again" -body {
    set out [file join [tcltest::temporaryDirectory] runcost_step]
    file delete -force $out
    lassign [runcmd signoff sim signoff/ldo.toml step --corner tt_27 --schematic -j 1 --out $out] status text
    if {$status ni {0 1}} { return "signoff sim: [lindex [split $text \n] end]" }
    lassign [cost $out] status table
    lassign [costrow $table spec step] runs seconds
    set run [lindex [glob -type d $out/spec/step/*] 0]
    set env(SPICE_USERINIT_DIR) $out/spice
    set before [clock milliseconds]
    set cpu [exec python3 -c {
import resource, subprocess, sys
subprocess.run(["ngspice", "-b", "run.sp"], cwd=sys.argv[1], stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, check=True)
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
print(usage.ru_utime + usage.ru_stime)
} $run]
    unset env(SPICE_USERINIT_DIR)
    puts [format "runcost: step at tt 27 C, %.2f s from its folder, %.2f s of CPU run again" $seconds $cpu]
    list $status $runs [expr {$seconds > 0.7 * $cpu && $seconds < 1.4 * $cpu}]
} -result {0 1 1}
