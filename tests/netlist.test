# hand count: n5v_nf16 is 16 fingers of 2 um at L 0.5 um, so W = 32 um and
# nf = 16; p1v8_l4_d2 is 3 fingers of 2 um at L 4 um, so W = 6 um and nf = 3.

foreach {cell model W L nf} {
    prim_mos_n5v_nf16   sky130_fd_pr__nfet_g5v0d10v5 32 0.5 16
    prim_mos_p1v8_l4_d2 sky130_fd_pr__pfet_01v8      6  4   3
} {
    test netlist-$cell "$cell: one device, W and nf as counted by hand" -body {
        set devs [spicedevs build/netlist/$cell.spice]
        set d [lindex $devs 0]
        list [llength $devs] [lrange $d 1 5] \
            [regexp " W=$W " $d] [regexp " L=$L " $d] [regexp " nf=$nf " $d] [regexp { m=1$} $d]
    } -result [list 1 [list D G S B $model] 1 1 1 1]
}
test netlist-subckt "a sample netlist's subcircuit has the ports D G S B" -body {
    set f [open build/netlist/prim_mos_n5v_nf16.spice]; set t [read $f]; close $f
    regexp -line {^\.subckt prim_mos_n5v_nf16 D G S B$} $t
} -result 1
