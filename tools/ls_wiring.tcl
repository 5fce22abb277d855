#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] corners.tcl]

set usage "usage: tclsh tools/ls_wiring.tcl EXTRACTED ?-nets NETS? ?-schematic NETLIST? ?-corner CORNER? ?-vin VOLTS? ?-bench DECK? ?-dir RUNDIR?
Sums the capacitors of an extracted netlist of ls by net (NET and its pieces
NET__*), printing each net's total and its share to every other net. With
-schematic, runs the flip bench on that netlist once as it is, once with
each of NETS given its total to GND inside ls, and once with all of them,
printing t_up_ns and t_down_ns of each run (default corner tt_27, VIN 4.3 V).
Exit 0 when every sum and run is read, 2 when one cannot be."

proc cannot {why} { puts "ls_wiring: $why"; exit 2 }

# SPICE value with an optional scale suffix, in farads
proc farads {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?f?$} $text -> number suffix]} {
        error "'$text' is not a value"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]
    return [expr {$number * $scale}]
}

# {net {total T shares {other C ...}}}, in fF
proc netcaps {path} {
    set f [open $path]
    set text [string map [list "\n+" " "] [read $f]]
    close $f
    set caps [dict create]
    set count 0
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp -nocase {^c} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} { error "$path:$n: a capacitor needs two nodes and a value: $line" }
        lassign $fields name a b value
        if {[catch {farads $value} value]} { error "$path:$n: $value in: $line" }
        regsub {__.*$} $a {} a
        regsub {__.*$} $b {} b
        if {$b eq "0"} { set b GND }
        if {$a eq "0"} { set a GND }
        incr count
        if {$a eq $b} continue
        set femto [expr {$value * 1e15}]
        foreach {one other} [list $a $b $b $a] {
            if {![dict exists $caps $one]} { dict set caps $one [dict create total 0 shares {}] }
            dict set caps $one total [expr {[dict get $caps $one total] + $femto}]
            set share 0
            if {[dict exists $caps $one shares $other]} { set share [dict get $caps $one shares $other] }
            dict set caps $one shares $other [expr {$share + $femto}]
        }
    }
    if {!$count} { error "$path: no capacitor" }
    return $caps
}

# the schematic netlist with a capacitor to GND on each net, inside ls
proc loaded {schematic added} {
    set f [open $schematic]
    set text [read $f]
    close $f
    set out {}
    set inside 0
    set done 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} { set inside [expr {$cell eq "ls"}] }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            foreach {net femto} $added {
                lappend out [format "Cwiring_%s %s GND %.4gf" $net $net $femto]
            }
            set inside 0
            set done 1
        }
        lappend out $line
    }
    if {!$done} { error "$schematic: no subcircuit ls" }
    return [join $out \n]
}

lassign $argv extracted
if {$extracted eq ""} { cannot $usage }
set defaults {nets {OUT OUTB enb} schematic "" corner tt_27 vin 4.3 bench build/bench/flip.sp dir build/ls_wiring}
if {[catch {corners::options [lrange $argv 1 end] $defaults} options]} {
    cannot "[string map {"corners: " ""} $options]\n$usage"
}
dict with options {}
if {![file readable $extracted]} { cannot "extracted netlist $extracted: cannot be read" }
if {[catch {netcaps $extracted} caps]} { cannot $caps }

# sums
foreach net $nets {
    if {![dict exists $caps $net]} { cannot "net $net has no capacitor in $extracted" }
}
foreach net [lsort [dict keys $caps]] {
    set shares [dict get $caps $net shares]
    set parts [lmap other [lsort [dict keys $shares]] {format "%s %.3f" $other [dict get $shares $other]}]
    puts [format "net %s: %.3f fF (%s)" $net [dict get $caps $net total] [join $parts {, }]]
}
if {$schematic eq ""} { exit 0 }

# delays with each net's sum added
if {![file readable $schematic]} { cannot "schematic $schematic: cannot be read" }
if {![string is double -strict $vin]} { cannot "VIN '$vin' is not a number" }
if {[catch {corners::includes $corner} header]} { cannot [string map {"corners: " ""} $header] }
if {[catch {corners::benchbody $bench} body]} { cannot [string map {"corners: " ""} $body] }
corners::rundir $dir
set runs [list none {}]
foreach net $nets { lappend runs $net [list $net [dict get $caps $net total]] }
lappend runs all [concat {*}[lmap net $nets {list $net [dict get $caps $net total]}]]
foreach {run added} $runs {
    if {[catch {loaded $schematic $added} text]} { cannot $text }
    set f [open [file join $dir ls_$run.spice] w]
    puts $f $text
    close $f
    set lines [concat [list "* flip with wiring on $run"] $header]
    lappend lines ".include [file normalize [file join $dir ls_$run.spice]]" ".param vdd=$vin vddl=1.62" {*}$body ".end"
    lassign [corners::run $dir flip_$run.sp $lines] - out
    if {![regexp -line {^t_up_ns = (\S+)$} $out -> up] || ![regexp -line {^t_down_ns = (\S+)$} $out -> down]
        || ![string is double -strict $up] || ![string is double -strict $down]} {
        cannot "no t_up_ns or t_down_ns with wiring on $run at $corner, VIN $vin V"
    }
    puts [format "run %s at %s, VIN %s V: t_up_ns %.4f t_down_ns %.4f" $run $corner $vin $up $down]
}
exit 0
