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
proc judge {where high low} {
    set ok [expr {$high >= 0.9 && $low <= 0.1}]
    puts [format "crossing %s: high_frac %.4f low_frac %.2g %s" $where $high $low [expr {$ok ? "met" : "NOT MET"}]]
    return $ok
}

if {[catch {corners::crossings $netlist $bench $dir "" {high_frac low_frac} judge} bad]} {
    cannot [string map {"corners: " ""} $bad]
}
exit [expr {$bad > 0}]
