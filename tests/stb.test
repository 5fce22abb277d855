source [file join $::root sizing loop_sketch.tcl]

set stbcases tests/cases/stb

# the bench's own control block run on a loop of test sources
proc readerrun {case} {
    set dir build/tests/stb_reader
    file mkdir $dir
    if {![file readable build/bench/stb.sp]} { return [list -1 "no build/bench/stb.sp"] }
    set f [open build/bench/stb.sp]
    set text [read $f]
    close $f
    set first [string first "\n.control\n" $text]
    set last [string first "\n.endc\n" $text]
    if {$first < 0 || $last < $first} { return [list -1 "no control block in the bench"] }
    set control [string range $text $first+1 $last+5]
    set body ""
    if {[file readable $::stbcases/$case.cir]} {
        set f [open $::stbcases/$case.cir]
        set body [read $f]
        close $f
    }
    set f [open $dir/$case.sp w]
    puts $f "* crossing reader, case $case\n$body\n$control\n.end"
    close $f
    runcmd sh -c "cd $dir && ngspice -b $case.sp"
}
proc printed {text name} {
    if {[regexp -line "^$name = (\\S+)$" $text -> value]} { return $value }
    return none
}

test stb-reader-last-worst "three unity-gain crossings, the last the worst: its margin is printed" -body {
    lassign [readerrun loop_peak] status out
    set pm [printed $out pm_deg]
    set ugf [printed $out ugf_hz]
    list $status [printed $out unity_crossings] [expr {$pm < 0}] [expr {$ugf > 9e6 && $ugf < 1.2e7}]
} -result {0 3 1 1}
test stb-reader-first-worst "three unity-gain crossings, the first the worst: its margin is printed" -body {
    lassign [readerrun loop_dip] status out
    set pm [printed $out pm_deg]
    set ugf [printed $out ugf_hz]
    list $status [printed $out unity_crossings] [expr {$pm > 20 && $pm < 26}] [expr {$ugf > 9e3 && $ugf < 1.1e4}]
} -result {0 3 1 1}
test stb-reader-none "a loop that never crosses 0 dB prints no phase margin" -body {
    lassign [readerrun loop_low] status out
    list [printed $out unity_crossings] [printed $out pm_deg] [regexp -line {^stb: no phase margin} $out]
} -result {0 none 1}
test stb-reader-missing "a missing loop prints no phase margin" -body {
    lassign [readerrun loop_missing] status out
    printed $out pm_deg
} -result none
test stb-reader-gain-margin "the gain margin is read where the phase crosses -180 degrees" -body {
    lassign [readerrun loop_peak] status out
    list [printed $out phase_crossings] [expr {[printed $out gm_db] < 0}]
} -result {1 1}

# the sketch's reader, on tables of frequency, dB and degrees
test stb-margins-order "the least phase margin is kept whichever crossing comes first" -body {
    set early [sketch::margins {{1 40 0} {10 -1 -170} {100 2 -100} {1000 -5 -120}}]
    set late [sketch::margins {{1 40 0} {10 -1 -100} {100 2 -100} {1000 -5 -200}}]
    list [dict get $early unity] [expr {round([dict get $early pm])}] [expr {round([dict get $late pm])}]
} -result {3 14 51}
test stb-margins-none "a table with no crossing gives no phase margin" -body {
    dict exists [sketch::margins {{1 -3 0} {10 -6 -45} {100 -20 -90}}] pm
} -result 0
test stb-margins-garbled "a table of one row cannot be read" -body {
    errof {sketch::margins {{1 40 0}}}
} -result {loop_sketch: no loop gain table}

# one point of the bench against a loop broken by an inductor, tt 27 C
set stbsim [expr {[catch {simlogs signoff/ldo.toml stb --schematic} stblogs] ? {} : $stblogs}]
proc benchpm {iload} {
    set run tt_27_iload_${iload}_vdd_3.7
    if {![dict exists $::stbsim $run]} { return none }
    printed [dict get $::stbsim $run] pm_deg
}

proc inductorpm {} {
    set dir build/tests/stb_inductor
    corners::rundir $dir
    set lines [list "* loop broken by 1 kH and closed through 1 F, tt 27 C, 20 mA"]
    lappend lines {*}[corners::includes tt_27] ".include [file normalize build/netlist/ldo.spice]" \
        "Xdut VIN VOUT VSNS 0 VREF VDDL VDDL ldo" "VIN VIN 0 3.7" "VREF VREF 0 0.9" "VDDL VDDL 0 1.8" \
        "ILOAD VOUT 0 0.02" "COUT VOUT esr 1u" "RESR esr 0 0.03" \
        "Lbrk VOUT VSNS 1k" "Cinj VSNS inj 1" "Vinj inj 0 dc 0 ac 1" \
        ".control" "ac dec 40 10 1e9" "let loop = -v(vout) / v(vsns)" \
        "let mag = db(loop)" "let phase = 180 / pi * cph(loop)" "wrdata loop.txt mag phase" ".endc" ".end"
    set f [open $dir/inductor.sp w]
    puts $f [join $lines \n]
    close $f
    lassign [runcmd sh -c "cd $dir && ngspice -b inductor.sp"] status out
    if {$status} { return none }
    set rows {}
    set f [open $dir/loop.txt]
    foreach line [split [read $f] \n] {
        if {[llength $line] == 4} { lappend rows [list [lindex $line 0] [lindex $line 1] [lindex $line 3]] }
    }
    close $f
    dict get [sketch::margins $rows] pm
}
test stb-inductor "Tian's probe agrees with the inductor break within 5 degrees at tt 27 C, 20 mA" -body {
    set tian [benchpm 0.02]
    set broken [inductorpm]
    puts "stb: tt 27 C, 20 mA, VIN 3.7 V: Tian $tian deg, inductor break $broken deg"
    expr {[string is double -strict $tian] && abs($tian - $broken) <= 5}
} -result 1

# the sketch against the bench, tt 27 C, VIN 3.7 V
test stb-sketch "the sketch's phase margin is within 5 degrees of the bench at 0, 0.1, 1 and 20 mA" -body {
    set rows [sketch::op build/netlist/ldo.spice tt_27 3.7 1.8 {0 0.0001 0.001 0.02} build/tests/stb_sketch]
    set out {}
    foreach row $rows {
        lassign $row corner vin vddl iload elements
        set pm [dict get [sketch::loop $elements build/tests/stb_sketch] pm]
        set bench [benchpm $iload]
        puts [format "stb: %g A, sketch %.1f deg, bench %s deg" $iload $pm $bench]
        lappend out [expr {[string is double -strict $bench] && abs($pm - $bench) <= 5}]
    }
    set out
} -result {1 1 1 1}
test stb-sketch-garbled "a garbled device line fails the sketch" -body {
    errof {sketch::elements "dev m2 1e-5 nan" [sketch::table]}
} -match glob -result {loop_sketch: garbled device line*}
test stb-sketch-rows "a size table without the soft start's RSS or CSS row fails the sketch" -body {
    set table [sketch::table]
    list [errof {sketch::elements "" [dict remove $table RSS]}] [errof {sketch::elements "" [dict remove $table CSS]}]
} -result {{loop_sketch: size table has no RSS row} {loop_sketch: size table has no CSS row}}
test stb-sketch-old-params "parameters without the soft start's elements fail the sketch" -body {
    set e {}
    foreach {name about} $sketch::elements { dict set e $name 1 }
    errof {sketch::loop [dict remove $e rss] build/tests/stb_sketch}
} -result {loop_sketch: no value of rss (soft start, VREF to sref)}
test stb-sketch-missing "a parameters file that is missing fails the sketch" -body {
    lindex [runcmd tclsh sizing/loop_sketch.tcl loop $stbcases/missing.txt] 0
} -result 2

# junction areas in the netlist that signoff simulates
test stb-netlist-junctions "every MOS line of the regulator's netlist carries ad, as, pd, ps, nrd and nrs" -body {
    set bad {}
    set mos 0
    foreach line [spicedevs build/netlist/ldo.spice] {
        if {![regexp {sky130_fd_pr__[np]fet_} $line]} continue
        incr mos
        foreach key {ad as pd ps nrd nrs} {
            if {![regexp "\\s$key=" $line]} { lappend bad "[lindex $line 0] $key" }
        }
    }
    list [expr {$mos > 0}] $bad
} -result {1 {}}

# the sketch's -add option (make sketch-parts adds the parts' wiring with it):
# adding X to an element gives what -set of its value plus X gives
set addparams [file join [tcltest::temporaryDirectory] stb_add.txt]
set addrc [catch {exec tclsh sizing/loop_sketch.tcl op build/netlist/ldo.spice -loads 0.02 -dir build/tests/stb_add > $addparams 2>@1}]
proc addrun {args} {
    lassign [runcmd tclsh sizing/loop_sketch.tcl loop $::addparams -dir build/tests/stb_add {*}$args] status out
    list $status [lindex [split $out \n] 0]
}
test stb-add-same-as-set "-add {cg 1e-12} prints what -set of cg plus 1 pF prints" -body {
    if {$addrc} { return "op did not run" }
    set cg [dict get [lindex [sketch::readparams $addparams] 0 4] cg]
    set added [addrun -add {cg 1e-12}]
    set set [addrun -set [list cg [expr {$cg + 1e-12}]]]
    set plain [addrun]
    list [expr {$added eq $set}] [expr {$added ne $plain}] [lindex $added 0]
} -result {1 1 0}
test stb-add-zero "-add {ca 0} changes nothing" -body {
    expr {[addrun -add {ca 0}] eq [addrun]}
} -result 1
foreach {case add want} {
    name   {cx 1e-15}     {loop_sketch: -add: no element 'cx'}
    number {ca abc}       {loop_sketch: -add: ca 'abc' is not a number}
    odd    {ca 1e-15 cg}  {loop_sketch: -add wants name and value pairs}
} {
    test stb-add-bad-$case "-add with a bad $case: exit 2" -body {
        addrun -add $add
    } -result [list 2 $want]
}
