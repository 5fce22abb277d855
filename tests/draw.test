# Drawing in headless Magic: bad input draws nothing and writes nothing;
# a good draw returns its terminals. One Magic run holds all cases.

set script {
package require lemgen
set out [file join [pwd] build/test_draw]
file delete -force $out
set cases {
    w_under     {kind nfet_01v8 w 415 l 150 nf 1}
    l_offgrid   {kind pfet_g5v0d10v5 w 1000 l 502 nf 2}
    nf0         {kind nfet_g5v0d10v5 w 1000 l 500 nf 0}
    dummies_neg {kind pfet_01v8 w 1000 l 150 nf 2 dummies -1}
    nokit       {kind nokit w 1000 l 150 nf 2}
}
foreach {name p} $cases {
    set rc [catch {lemgen::sample::mos prim_bad_$name $out $p} msg]
    puts "CASE $name rc=$rc cell=[magic::cellname list exists prim_bad_$name] mag=[file exists $out/mag/prim_bad_$name.mag] net=[file exists $out/netlist/prim_bad_$name.spice] msg=$msg"
}
# straight into a cell: a failed draw leaves it empty
magic::cellname create canvas
magic::load canvas
set rc [catch {lemgen::mos::draw {kind nfet_01v8 w 415 l 150 nf 1}} msg]
magic::save [file join [pwd] build/test_draw_canvas.mag]
puts "CANVAS rc=$rc"
set d [lemgen::mos::draw {kind nfet_01v8 w 1000 l 150 nf 2 at {5000 0}}]
puts "TERMS [lsort [dict keys [dict get $d terminals]]] [dict get $d terminals G]"
puts "NETLINE [dict get $d netline]"
exit 0
}
set r [magicrun $script]
set out [lindex $r 1]
proc caseline {name} {
    if {[regexp -line "^CASE $name (.*)$" $::out -> rest]} { return $rest }
    return "no line for $name"
}
test draw-status "the Magic run of the draw cases ends cleanly" -body { lindex $r 0 } -result 0
foreach {name want} {
    w_under     {*parameter w = 415 nm is below the minimum 420 nm*}
    l_offgrid   {*parameter l = 502 nm is off the 5 nm manufacturing grid*}
    nf0         {*parameter nf = 0 is below the minimum 1*}
    dummies_neg {*parameter dummies = -1 is below the minimum 0*}
    nokit       {*unknown device kind 'nokit'*}
} {
    test draw-bad-$name "$name: fails with its message, creates no cell, writes no file" -body {
        caseline $name
    } -match glob -result "rc=1 cell=0 mag=0 net=0 msg=$want"
}
test draw-canvas-empty "a failed draw leaves the cell it drew into with no paint" -body {
    set f [open build/test_draw_canvas.mag]; set t [read $f]; close $f
    list [regexp {CANVAS rc=1} $out] [regexp {<< [a-z0-9]+ >>\nrect} $t]
} -result {1 0}
test draw-terminals "a good draw returns D G S on metal" -body {
    regexp -line {^TERMS (.*)$} $out -> t
    set t
} -match glob -result {D G S m1 *}
test draw-netline "the draw's netline states total W and nf" -body {
    regexp -line {^NETLINE (.*)$} $out -> t
    set t
} -result {XM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 m=1}
