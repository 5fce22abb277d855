#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] corners.tcl]

set usage "usage: tclsh tools/mirror_ratio.tcl NETLIST CELL KIND N ?-iref AMPS? ?-tol FRACTION? ?-dir RUNDIR?"

proc cannot {why} {
    puts "mirror_ratio: cannot run: $why"
    exit 2
}

proc fail_unless {cond why} {
    if {![uplevel 1 [list expr $cond]]} { cannot $why }
}

proc main {argv} {

    set opts {-iref 10e-6 -tol 0.02 -dir build/tests/mirror}
    set pos {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {[dict exists $opts $a]} {
            incr i
            fail_unless {$i < [llength $argv]} "option $a needs a value"
            dict set opts $a [lindex $argv $i]
        } else {
            lappend pos $a
        }
    }
    fail_unless {[llength $pos] == 4} "expected NETLIST CELL KIND N, got '$pos'\n$::usage"
    lassign $pos netlist cell kind n
    set iref [dict get $opts -iref]
    set tol  [dict get $opts -tol]
    fail_unless {[string is entier -strict $n] && $n >= 1} "N = '$n' is not a whole number of units"
    fail_unless {[string is double -strict $iref] && $iref > 0} "-iref '$iref' is not a positive current"
    fail_unless {[string is double -strict $tol] && $tol > 0} "-tol '$tol' is not a positive fraction"

    # supply and polarity of each kind
    set supplies {nfet_01v8 {n 1.8} pfet_01v8 {p 1.8} nfet_g5v0d10v5 {n 3.3} pfet_g5v0d10v5 {p 3.3}}
    fail_unless {[dict exists $supplies $kind]} "unknown device kind '$kind'"
    lassign [dict get $supplies $kind] pol vdd

    fail_unless {[file readable $netlist]} "no netlist $netlist"
    set f [open $netlist]
    set text [read $f]
    close $f
    fail_unless {[regexp -line -nocase "^\\.subckt\\s+$cell\\s+D1\\s+D2\\s+S\\s+B\\s*$" $text]} \
        "$netlist has no subcircuit $cell with the ports D1 D2 S B"
    fail_unless {[info exists ::env(PDK_ROOT)]} "PDK_ROOT is not set"
    fail_unless {[auto_execok ngspice] ne ""} "ngspice is not on the PATH"

    # deck: the corner's model files only, one thread
    set dir [file join [dict get $opts -dir] $cell]
    corners::rundir $dir
    set deck [concat [list "* mirror ratio of $cell, tt 27 C"] [corners::includes tt_27]]
    lappend deck ".include [file normalize $netlist]" "Xdut d1 d2 s s $cell"
    if {$pol eq "n"} {
        lappend deck "Vs s 0 0" "Iref 0 d1 $iref" "Ehold hold 0 d1 0 1" "Vout hold d2 0"
    } else {
        lappend deck "Vs s 0 $vdd" "Iref d1 0 $iref" "Ehold hold 0 d1 0 1" "Vout d2 hold 0"
    }
    # Vout is turned so that a mirror's output current reads positive in
    # both polarities; a current that flows the wrong way reads negative
    lappend deck ".control" "op" "let iout = i(vout)" "let vd1 = v(d1)" \
        "print iout" "print vd1" ".endc" ".end"
    lassign [corners::run $dir deck.sp $deck] rc out
    fail_unless {!$rc} "ngspice failed, see [file join $dir deck.log]"
    foreach name {iout vd1} {
        fail_unless {[regexp -line "^$name = (\\S+)$" $out -> value] && [string is double -strict $value]} \
            "no $name in the ngspice output, see [file join $dir deck.log]"
        set $name $value
    }

    set ratio [expr {$iout / $iref}]
    set err [expr {$ratio / $n - 1.0}]
    set verdict [expr {abs($err) <= $tol ? "pass" : "FAIL"}]
    # a reference that is not diode-connected leaves D1 wherever the solver
    # puts it, and the ratio then means nothing
    if {$vd1 <= 0 || $vd1 >= $vdd} {
        set verdict "FAIL (V(D1) outside the supply of $vdd V)"
    }
    puts [format "%s: hand calculation %d, simulated Iout/Iref %.4f (Iref %.3g uA, Iout %.4g uA, V(D1) %.3f V), error %+.2f %% (limit %.1f %%): %s" \
        $cell $n $ratio [expr {$iref * 1e6}] [expr {$iout * 1e6}] $vd1 [expr {100 * $err}] [expr {100 * $tol}] $verdict]
    exit [expr {$verdict eq "pass" ? 0 : 1}]
}

# a crash is never a verdict
if {[catch {main $argv} err]} {
    cannot $err
}
