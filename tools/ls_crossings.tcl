#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] corners.tcl]

set usage "usage: tclsh tools/ls_crossings.tcl NETLIST ?-bench DECK? ?-dir RUNDIR?
Runs the flip bench at ss and ff transistors with the opposite resistor and
capacitor corner, -40 and 125 C, VIN 3.0 and 4.3 V, VDDL 1.62 and 1.98 V.
Exit 0 when OUT reaches 0.9 of VIN and falls under 0.1 of it at each, 1 when
not, 2 when it cannot run."

proc cannot {why} { puts "ls_crossings: $why"; exit 2 }

lassign $argv netlist
if {$netlist eq ""} { cannot $usage }
set defaults {bench build/bench/flip.sp dir build/ls_crossings}
if {[catch {corners::options [lrange $argv 1 end] $defaults} options]} {
    cannot "[string map {"corners: " ""} $options]\n$usage"
}
dict with options {}
if {![file readable $netlist]} { cannot "netlist $netlist: cannot be read" }
if {[catch {corners::benchbody $bench} body]} { cannot [string map {"corners: " ""} $body] }
corners::rundir $dir

set bad 0
foreach {corner rescap} {ss_m40 low ss_125 low ff_m40 high ff_125 high} {
    foreach vin {3.0 4.3} {
        foreach vddl {1.62 1.98} {
            set lines [concat [list "* flip at a crossing"] [corners::includes $corner $rescap]]
            lappend lines ".include [file normalize $netlist]" ".param vdd=$vin vddl=$vddl" {*}$body ".end"
            lassign [corners::run $dir crossing.sp $lines] - out
            if {![regexp -line {^high_frac = (\S+)$} $out -> high] || ![regexp -line {^low_frac = (\S+)$} $out -> low]
                || ![string is double -strict $high] || ![string is double -strict $low]} {
                cannot "no high_frac or low_frac at $corner, res and cap $rescap, VIN $vin V, VDDL $vddl V"
            }
            set ok [expr {$high >= 0.9 && $low <= 0.1}]
            if {!$ok} { incr bad }
            puts [format "crossing %s res/cap %s VIN %s VDDL %s: high_frac %.4f low_frac %.2g %s" \
                      $corner $rescap $vin $vddl $high $low [expr {$ok ? "met" : "NOT MET"}]]
        }
    }
}
exit [expr {$bad > 0}]
