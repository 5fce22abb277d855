set rbase {w 350 l 10000 counts {4 4} dummies 1}
proc resmsg {args} { errof [list lemgen::resarray::check [dict merge $::rbase $args]] }
set cbase {w 5000 l 5000 rows 2 cols 2 dummies 0}
proc capmsg {args} { errof [list lemgen::caparray::check [dict merge $::cbase $args]] }

# resarray limits
set kitwidths {allowed: 350, 690, 1410, 2850, 5730 nm}
foreach {name params want} [list \
    w355     {w 355}                 "*parameter w = '355' is not a kit width of res_high_po ($kitwidths)" \
    w345     {w 345}                 "*parameter w = '345' is not a kit width of res_high_po ($kitwidths)" \
    w1405    {w 1405}                "*parameter w = '1405' is not a kit width*" \
    wtext    {w wide}                "*parameter w = 'wide' is not a kit width*" \
    zero     {counts {0}}            {*parameter counts (resistor 1) = 0 is below the minimum 1} \
    zero2    {counts {4 0}}          {*parameter counts (resistor 2) = 0 is below the minimum 1} \
    k0       {counts {}}             {*parameter counts = '' names 0 resistors (allowed: 1 to 4)} \
    k5       {counts {1 1 1 1 1}}    {*parameter counts = '1 1 1 1 1' names 5 resistors (allowed: 1 to 4)} \
    l505     {l 505 counts {1}}      {*parameter l = 505 nm is below the minimum 510 nm*} \
    loff     {l 10002}               {*parameter l = 10002 nm is off the 5 nm manufacturing grid*} \
    dummies0 {dummies 0}             {*parameter dummies = 0 is below the minimum 1} \
    order    {order {1 1 2 1 2 2 2 1 1}} {*parameter order = '1 1 2 1 2 2 2 1 1' is not the resistors 1 to 2 each as many times*} \
    order3   {order {1 2 3 1 2 1 2 1}}   {*parameter order = '1 2 3 1 2 1 2 1' is not the resistors*} \
    garbled  {counts {4 four}}       {*parameter counts (resistor 2) = 'four' is not a whole number} \
    unknown  {pitch 800}             {*unknown parameter 'pitch'*} \
] {
    test passive-res-$name "resarray: $name fails" -body { resmsg {*}$params } -match glob -result $want
}
foreach {name params} {
    kitw      {w 1410}
    k1        {counts {1}}
    k4        {counts {1 2 3 4}}
    l510      {l 510 counts {1}}
    order     {order {1 2 2 1 2 1 1 2}}
} {
    test passive-res-ok-$name "resarray: $name passes" -body { resmsg {*}$params } -result {no error}
}

# caparray limits
foreach {name params want} {
    rows0    {rows 0 cols 1}     {*parameter rows = 0 is below the minimum 1}
    cols0    {rows 1 cols 0}     {*parameter cols = 0 is below the minimum 1}
    w1995    {w 1995}            {*parameter w = 1995 nm is below the minimum 2000 nm (the kit's smallest cap_mim_m3_1)}
    l1995    {l 1995}            {*parameter l = 1995 nm is below the minimum 2000 nm (the kit's smallest cap_mim_m3_1)}
    loff     {l 5002}            {*parameter l = 5002 nm is off the 5 nm manufacturing grid*}
    dummies2 {dummies 2}         {*parameter dummies = '2' is not one of: 0, 1}
    garbled  {rows two}          {*parameter rows = 'two' is not a whole number}
} {
    test passive-cap-$name "caparray: $name fails" -body { capmsg {*}$params } -match glob -result $want
}
test passive-cap-ok "caparray: a 1x1 of 2 um units passes" -body {
    capmsg w 2000 l 2000 rows 1 cols 1
} -result {no error}

# automatic segment orders
test passive-order-pair "two equal resistors alternate" -body {
    lemgen::resarray::autoorder {4 4}
} -result {1 2 1 2 1 2 1 2}
test passive-order-unequal "unequal counts interleave in proportion, in both orders" -body {
    list [lemgen::resarray::autoorder {1 3}] [lemgen::resarray::autoorder {3 1}] \
         [lemgen::resarray::autoorder {3 2 1}]
} -result {{2 1 2 2} {1 1 2 1} {1 2 1 3 2 1}}

# generated netlists against a hand count: div is 2 x 12 segments of
# 10 um / 0.35 um = 685.71 squares in all; three is 3 + 2 + 1 segments of
# 4 um / 0.35 um = 68.57 squares
proc netcount {cell} {
    set n 0
    set squares 0.0
    set per {}
    foreach d [spicedevs build/netlist/$cell.spice] {
        if {![regexp {^XR([0-9]+)_[0-9]+ .* sky130_fd_pr__res_high_po_([0-9])p([0-9]+) l=([0-9.]+)$} $d -> i wi wf l]} {
            return "unparsed line: $d"
        }
        incr n
        dict incr per $i
        set squares [expr {$squares + $l / "$wi.$wf"}]
    }
    return [list $n $per [format %.2f $squares]]
}
test passive-net-div "prim_resarray_div: 24 segments, 12 each, 685.71 squares" -body {
    netcount prim_resarray_div
} -result {24 {1 12 2 12} 685.71}
test passive-net-three "prim_resarray_three: 6 segments, 3 2 1, 68.57 squares" -body {
    netcount prim_resarray_three
} -result {6 {1 3 2 2 3 1} 68.57}
test passive-net-cap "prim_caparray_a3x4: 12 units of 4 x 6 um, top plate first" -body {
    set n 0; set bad {}
    foreach d [spicedevs build/netlist/prim_caparray_a3x4.spice] {
        if {[lrange $d 1 end] eq {CTOP CBOT sky130_fd_pr__cap_mim_m3_1 W=4 L=6 m=1}} { incr n } else { lappend bad $d }
    }
    list $n $bad
} -result {12 {}}

# the bench writer
proc benchrun {case} {
    set dir [file join build tests benches_$case]
    file delete -force $dir
    file mkdir $dir
    if {$case ne "missing"} { file copy tests/cases/benches/$case/netlist $dir }
    lassign [runcmd tclsh layout/benches.tcl $dir] status msg
    return [list $status $msg [file exists $dir/bench/res.sp] [file exists $dir/bench/cap.sp]]
}
test passive-bench-good "the writer makes a reference chain per resistor and a unit per unit" -body {
    lassign [benchrun good] status msg
    set f [open build/tests/benches_good/bench/res.sp]; set res [read $f]; close $f
    set f [open build/tests/benches_good/bench/cap.sp]; set cap [read $f]; close $f
    list $status [regexp -all -line {^Xref_two_R1_[0-9]+ .* sky130_fd_pr__res_high_po_1p41 l=5$} $res] \
         [regexp -all -line {^Xref_two_R2_[0-9]+ } $res] [regexp -all -line {^echo "r_ratio} $res] \
         [regexp -all -line {^Xref_three_C[0-9]+ ref_three_t ref_three_b sky130_fd_pr__cap_mim_m3_1 W=4 L=6 m=1$} $cap] \
         [regexp -all -line {^echo "c_ratio} $cap]
} -result {0 2 1 2 3 1}
foreach {case want} {
    missing  {1 {lemgen benches failed: no resarray or caparray netlist in *: run the sample build first} 0 0}
    nodevice {1 {lemgen benches failed: *prim_resarray_two.spice: resistor R2 has no device line} 0 0}
    swapped  {1 {lemgen benches failed: *prim_caparray_three.spice: ports 'CBOT CTOP' are not CTOP CBOT} 0 0}
    garbled  {1 {lemgen benches failed: *prim_resarray_two.spice: no .subckt line} 0 0}
} {
    test passive-bench-$case "the writer fails on case $case and writes no deck" -body {
        benchrun $case
    } -match glob -result $want
}

# benches at tt 27 C against a hand calculation. res: 325 ohm/sq times the
# squares the netlist states. The kit's model adds a head resistance and
# narrows the body, so on long 0.35 um segments the simulation reads 15 to
# 20 % above that count; a 25 % window still fails a factor of 2. cap: per
# unit 2 fF/um2 times the area plus 0.19 fF/um times the perimeter, within
# 10 %.
proc benchvalues {bench figure} {
    if {[catch {simlogs signoff/prims.toml $bench} logs]} { return [list error $logs] }
    if {![dict exists $logs tt_27]} { return [list error "no run log of $bench at tt_27"] }
    set text [dict get $logs tt_27]
    set f [open build/bench/$bench.sp]; set deck [read $f]; close $f
    set tags [regexp -all -inline -line "^let \[rc\]_(\\S+) = " $deck]
    set tags [lmap {all tag} $tags {set tag}]
    set values [lmap {all v} [regexp -all -inline -line "^$figure = (\\S+)$" $text] {set v}]
    if {[llength $values] != [llength $tags]} {
        return [list error "$bench: [llength $tags] measurements in the deck, [llength $values] '$figure' lines in the log"]
    }
    set out {}
    foreach t $tags v $values { dict set out $t $v }
    return $out
}
set resvalues [benchvalues res r_ohm]
set capvalues [benchvalues cap c_ff]
foreach {tag squares} {div_1 342.857 div_2 342.857 pair_cc_1 91.429 pair_cc_2 91.429} {
    set hand [format %.0f [expr {325.0 * $squares}]]
    test passive-hand-res-$tag "res at tt 27 C, $tag: hand $hand ohm, simulated within 25 %" -body {
        if {![dict exists $resvalues $tag]} { return "no value: $resvalues" }
        set sim [dict get $resvalues $tag]
        set q [expr {double($sim) / $hand}]
        set msg "hand $hand ohm, simulated $sim ohm, ratio [format %.3f $q]"
        puts "passive: res $tag at tt 27 C: $msg"
        list [expr {$q >= 0.75 && $q <= 1.25}] $msg
    } -match glob -result {1 *}
}
foreach {tag w l units} {u1x1 5 5 1 a2x2 5 5 4 a3x4 4 6 12 min 2 2 2} {
    set hand [format %.2f [expr {$units * (2.0 * $w * $l + 0.19 * 2 * ($w + $l))}]]
    test passive-hand-cap-$tag "cap at tt 27 C, $tag: hand $hand fF, simulated within 10 %" -body {
        if {![dict exists $capvalues $tag]} { return "no value: $capvalues" }
        set sim [dict get $capvalues $tag]
        set q [expr {double($sim) / $hand}]
        set msg "hand $hand fF, simulated $sim fF, ratio [format %.3f $q]"
        puts "passive: cap $tag at tt 27 C: $msg"
        list [expr {$q >= 0.9 && $q <= 1.1}] $msg
    } -match glob -result {1 *}
}

# dummies of one end share one met1 plate: a thin joint between two plates
# wider than 3 um breaks met1.3a (found by the size sweep at 5.73 um)
test passive-ties "two dummies a side give two tie plates, each over both dummies" -body {
    set g [lemgen::resarray::shapes {w 5730 l 2000 counts {2 2} dummies 2}]
    set pitch [expr {5730 + [lemgen::rule res_space]}]
    lmap t [dict get $g ties] {
        lassign $t layer x0 y0 x1 y1
        list $layer [expr {$x1 - $x0 > $pitch + 5730 - 200}]
    }
} -result {{m1 1} {m1 1}}
