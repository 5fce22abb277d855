set script {
package require lemgen
set out [file join [pwd] build/test_draw]
file delete -force $out
set cases {
    w_under     mos    {kind nfet_01v8 w 415 l 150 nf 1}
    l_offgrid   mos    {kind pfet_g5v0d10v5 w 1000 l 502 nf 2}
    nf0         mos    {kind nfet_g5v0d10v5 w 1000 l 500 nf 0}
    dummies_neg mos    {kind pfet_01v8 w 1000 l 150 nf 2 dummies -1}
    nokit       mos    {kind nokit w 1000 l 150 nf 2}
    cc_nf0      ccpair {kind nfet_g5v0d10v5 w 1000 l 500 nf 0}
    cc_nf3      ccpair {kind pfet_g5v0d10v5 w 1000 l 500 nf 3}
    cc_nokit    ccpair {kind nokit w 1000 l 500 nf 2}
    mir_n0      mirror {kind nfet_g5v0d10v5 w 1000 l 1000 n 0}
    mir_n17     mirror {kind pfet_01v8 w 1000 l 150 n 17}
    mir_nf3     mirror {kind nfet_01v8 w 1000 l 150 n 2 nf 3}
    mir_nokit   mirror {kind nokit w 1000 l 1000 n 2}
    res_w355    resarray {w 355 l 10000 counts {4 4}}
    res_zero    resarray {w 350 l 10000 counts {4 0}}
    res_k5      resarray {w 350 l 10000 counts {1 1 1 1 1}}
    cap_0x1     caparray {w 5000 l 5000 rows 0 cols 1}
    cap_w1995   caparray {w 1995 l 5000 rows 1 cols 1}
}
foreach {name prim p} $cases {
    set rc [catch {lemgen::sample::draw $prim prim_bad_$name $out $p} msg]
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
set d [lemgen::ccpair::draw {kind nfet_01v8 w 420 l 150 nf 2 at {0 20000}}]
puts "CCTERMS [lsort [dict keys [dict get $d terminals]]]"
set d [lemgen::mirror::draw {kind pfet_01v8 w 420 l 150 n 2 at {0 40000}}]
puts "MIRTERMS [lsort [dict keys [dict get $d terminals]]]"
set d [lemgen::resarray::draw {w 350 l 2000 counts {2 1} at {0 60000}}]
puts "RESTERMS [lsort [dict keys [dict get $d terminals]]]"
set d [lemgen::caparray::draw {w 2000 l 2000 rows 1 cols 2 at {0 80000}}]
puts "CAPTERMS [lsort [dict keys [dict get $d terminals]]]"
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
    cc_nf0      {*parameter nf = 0 is below the minimum 2*}
    cc_nf3      {*parameter nf = 3 is odd*}
    cc_nokit    {*unknown device kind 'nokit'*}
    mir_n0      {*parameter n = 0 is below the minimum 1*}
    mir_n17     {*parameter n = 17 is above the maximum 16*}
    mir_nf3     {*parameter nf = 3 is odd*}
    mir_nokit   {*unknown device kind 'nokit'*}
    res_w355    {*parameter w = '355' is not a kit width of res_high_po (allowed: 350, 690, 1410, 2850, 5730 nm)}
    res_zero    {*parameter counts (resistor 2) = 0 is below the minimum 1}
    res_k5      {*parameter counts = '1 1 1 1 1' names 5 resistors (allowed: 1 to 4)}
    cap_0x1     {*parameter rows = 0 is below the minimum 1}
    cap_w1995   {*parameter w = 1995 nm is below the minimum 2000 nm (the kit's smallest cap_mim_m3_1)}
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
test draw-ccpair-terminals "a good ccpair draw returns DA DB GA GB S" -body {
    regexp -line {^CCTERMS (.*)$} $out -> t
    set t
} -result {DA DB GA GB S}
test draw-mirror-terminals "a good mirror draw returns D1 D2 S" -body {
    regexp -line {^MIRTERMS (.*)$} $out -> t
    set t
} -result {D1 D2 S}
test draw-resarray-terminals "a good resarray draw returns both ends of each resistor" -body {
    regexp -line {^RESTERMS (.*)$} $out -> t
    set t
} -result {R1A R1B R2A R2B}
test draw-caparray-terminals "a good caparray draw returns CBOT CTOP" -body {
    regexp -line {^CAPTERMS (.*)$} $out -> t
    set t
} -result {CBOT CTOP}
