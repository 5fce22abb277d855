set ::ldo_procs_only 1
source [file join $::root layout ldo.tcl]
unset ::ldo_procs_only

set ldodir [file join $::root build tests ldolayout]
file delete -force $ldodir
file mkdir $ldodir

# a copy of the regulator's netlist with lines taken out and lines added
proc ldonetlist {name {drop {}} {add {}}} {
    set f [open build/netlist/ldo.spice]
    set lines [split [string map [list "\n+" " "] [read $f]] \n]
    close $f
    set out {}
    foreach line $lines {
        if {[llength $drop] && [regexp [join $drop |] $line]} continue
        lappend out $line
        if {[dict exists $add [lindex $line 0]]} { lappend out [dict get $add [lindex $line 0]] }
    }
    set path [file join $::ldodir $name.spice]
    set f [open $path w]
    puts $f [join $out \n]
    close $f
    return $path
}

test ldolayout-every-device "every part's floorplan draws every device of its subcircuit, each once" -body {
    set bad {}
    foreach cell [dict keys $ldo::floorplan] {
        lassign [lemgen::netlist::read build/netlist/ldo.spice $cell] ports dirs devices
        set count 0
        dict for {name d} $devices { incr count [expr {[dict get $d type] eq "cap" ? [dict get $d count] : 1}] }
        lassign [ldo::part build/netlist/ldo.spice $cell] ports sides rows lone
        set units 0
        foreach spec [concat [dict get $ldo::floorplan $cell top] [dict get $ldo::floorplan $cell bottom]] {
            lassign [ldo::names $spec] names n
            incr units [expr {$n ? $n : [llength $names]}]
        }
        if {$units != $count || [llength $lone]} { lappend bad "$cell $units $count $lone" }
    }
    set bad
} -result {}

test ldolayout-ports "each part's ports leave the channel, outputs on the right" -body {
    lassign [ldo::part build/netlist/ldo.spice ldo_pass] ports sides rows lone
    list $ports $sides $lone
} -result {{VIN G ON VOUT} {VIN left G left ON left VOUT right} {}}

test ldolayout-nocell "a part that the netlist lacks fails" -body {
    errof {ldo::part [ldonetlist nocomp {{^\.subckt ldo_comp}}] ldo_comp}
} -match glob -result {*: no subcircuit ldo_comp}

test ldolayout-nofloorplan "a subcircuit with no floorplan fails" -body {
    errof {ldo::part build/netlist/ldo.spice ls}
} -result {no floorplan of ls}

test ldolayout-kind "a floorplan that draws a resistor as a transistor fails" -body {
    errof {ldo::block [lindex [lemgen::netlist::read build/netlist/ldo.spice ldo_div] 2] {mos R1}}
} -result {floorplan draws R1 as a mos, but it is a res}

test ldolayout-mirror "a mirror whose two devices differ in L, or whose diode is not one, fails" -body {
    set devices [lindex [lemgen::netlist::read build/netlist/ldo.spice ldo_ota] 2]
    list [errof {ldo::block $devices {mirror M3 M6}}] [errof {ldo::block $devices {mirror M4 M3}}]
} -result {{mirror M3 M6: the two differ in w} {mirror M4 M3: the nets are no mirror with M4 as its diode}}

test ldolayout-pair "a pair of unequal devices fails" -body {
    set devices [lindex [lemgen::netlist::read build/netlist/ldo.spice ldo_ota] 2]
    errof {ldo::block $devices {pair M1 M5}}
} -result {pair M1 M5: the two differ in size}

test ldolayout-gone "a block whose device the netlist lacks is left out, and its port gets a lone pin" -body {
    set path [ldonetlist nocc {{^XCC[0-9]+ }}]
    lassign [ldo::part $path ldo_comp] ports sides rows lone
    list [llength [dict get $rows top]] $lone
} -output {*CC; block 'cap CC 3 3' left out*no drawn device reaches port G*} -match glob -result {0 G}

test ldolayout-added "a device that no block names goes at the end of a row" -body {
    set path [ldonetlist added {} {XMZ {XMZ2 A ZG c VIN sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 nf=1}}]
    lassign [ldo::part $path ldo_comp] ports sides rows lone
    dict get [lindex [dict get $rows bottom] end] params mos name
} -output {*the floorplan names no MZ2*} -match glob -result MZ2

test ldolayout-units "a MiM of another unit count is drawn in blocks of its own" -body {
    set path [ldonetlist fewer {{^XCC1[0-7] }}]
    lassign [ldo::part $path ldo_comp] ports sides rows lone
    list [ldo::capblocks CC 9] [ldo::capblocks CC 10] [llength [dict get $rows top]]
} -output {*CC has 9 units, not 17*} -match glob -result {{{cap CC 3 3}} {{cap CC 2 4} {cap CC 1 2}} 1}

test ldolayout-partial "a pair with one device gone fails" -body {
    errof {ldo::part [ldonetlist nom2 {{^XM2 }}] ldo_ota}
} -result {floorplan names M2, which the netlist does not hold}

test ldolayout-tabs "the pass part's VIN and VOUT pins are its straps at opposite edges, on met2" -body {
    lassign [ldo::part build/netlist/ldo.spice ldo_pass] ports sides rows lone
    set spec [list top [dict get $rows top] bottom [dict get $rows bottom] ports $sides steps $ldo::steps]
    set plan [lemgen::channel::plan $spec]
    lassign [ldo::tabs $spec $plan] shapes labels
    lassign [dict get $plan bbox] left bottom right top
    set out {}
    foreach label $labels {
        lassign $label net layer x0 y0 x1 y1 port
        if {$net ni {VIN VOUT}} continue
        lappend out $net $layer [expr {$x0 == $left || $x1 == $right}] [expr {$y1 - $y0}] $port
    }
    list $out [llength [lsearch -all -index 0 $shapes m4]]
} -result {{VIN m2 1 3000 1 VOUT m2 1 3000 4} 2}

test ldolayout-portlabels "ports are numbered in the netlist's order, a lone pin below the lower left" -body {
    ldo::portlabels {A B C} {{C m1 0 0 300 300 1} {B m1 0 500 300 800 2} {n m1 0 900 300 1200 0}} {A} {0 0 100 100}
} -result {{{m1 0 -600 300 -300}} {{C m1 0 0 300 300 3} {B m1 0 500 300 800 2} {n m1 0 900 300 1200 0} {A m1 0 -600 300 -300 1}}}

test ldolayout-script-bad "the layout script fails on a bad netlist and writes nothing" -body {
    set out [file join $::ldodir script_bad]
    set ::env(LDO_NETLIST) [file join $::ldodir nofile.spice]
    set ::env(LDO_OUT) $out
    lassign [runcmd magic -dnull -noconsole -rcfile $::magicrc layout/ldo.tcl] status text
    unset ::env(LDO_NETLIST) ::env(LDO_OUT)
    list $status [regexp {ldo layout failed: couldn.t open} $text] [file exists $out]
} -result {1 1 0}

# the top cell: the reader of a cell's ports, the top subcircuit's
# instances, and the plan of the row, lanes and bus
set topcases tests/cases/ldotop
test ldolayout-magcell "a cell's ports and box from its .mag file, in nm" -body {
    set c [ldo::magcell $topcases/good.mag]
    list [dict get $c bbox] [dict get $c ports]
} -result {{0 0 10000 5000} {A {m1 0 0 300 300 1} B {m1 9700 4500 10000 5000 2}}}
foreach {case want} {
    garbled  {ldo top: tests/cases/ldotop/garbled.mag:9: unparsed rect 'rect 0 900 2000 ten'}
    scale    {ldo top: tests/cases/ldotop/scale.mag:3: magscale 1 1, not 1 2}
    portonly {ldo top: tests/cases/ldotop/portonly.mag:11: a port with no rlabel before it}
    noport   {ldo top: tests/cases/ldotop/noport.mag holds no port}
    missing  {ldo top: cannot read tests/cases/ldotop/missing.mag}
} {
    test ldolayout-magcell-$case "a .mag file with a fault ($case) fails" -body {
        errof [list ldo::magcell $topcases/$case.mag]
    } -result $want
}
test ldolayout-magcell-ls "the level shifter's layout has its six ports" -body {
    lsort [dict keys [dict get [ldo::magcell build/mag/ls.mag] ports]]
} -result {EN GND OUT OUTB VDDL VIN}

test ldolayout-topnets "the top subcircuit's seven ports and nine instances" -body {
    lassign [ldo::topnets build/netlist/ldo.spice ldo] ports insts order
    list $ports [lmap inst $insts {lindex $inst 0}] [dict get $order ldo_pass]
} -result {{VIN VOUT VSNS GND VREF EN VDDL} {xls xbias xpor xss xota xcomp xzero xdiv xpass} {VIN G ON VOUT}}
test ldolayout-topnets-bad "an instance with a port too few, of an unknown cell, or no top, fails" -body {
    list [errof {ldo::topnets [ldonetlist topfew {{^xpass }} {xdiv "xpass VIN g VOUT ldo_pass"}] ldo}] \
         [errof {ldo::topnets [ldonetlist topcell {{^xpass }} {xdiv "xpass VIN g on VOUT ldo_nokit"}] ldo}] \
         [errof {ldo::topnets build/netlist/ldo.spice nokit}]
} -match glob -result {{ldo top: xpass joins 3 nets to the 4 ports of ldo_pass} {ldo top: xpass is a ldo_nokit, which * does not define} {ldo top: build/netlist/ldo.spice has no subcircuit nokit}}

proc topcells {} {
    set cells {}
    foreach cell {ls ldo_bias ldo_por ldo_ss ldo_ota ldo_comp ldo_zero ldo_div ldo_pass} {
        dict set cells $cell [ldo::magcell build/mag/$cell.mag]
    }
    return $cells
}
test ldolayout-topplan "every port of the top has one pin of its number; VIN and VOUT on the pass device's straps, ground wide" -body {
    lassign [ldo::topnets build/netlist/ldo.spice ldo] ports insts order
    set plan [ldo::topplan $ports $insts $order [topcells]]
    set out {}
    foreach pin [dict get $plan pins] {
        lassign $pin net layer x0 y0 x1 y1 port
        lappend out [list $net $layer $port [expr {$y1 - $y0}]]
    }
    list [lsort -index 2 -integer $out] [dict get $plan tracks GND]
} -match glob -result {{{VIN m2 1 3000} {VOUT m2 2 3000} {VSNS m1 3 300} {GND m1 4 8000} {VREF m1 5 300} {EN m1 6 300} {VDDL m1 7 300}} {* 8000}}
test ldolayout-topplan-edge "a port that lies at neither edge of its cell fails" -body {
    lassign [ldo::topnets build/netlist/ldo.spice ldo] ports insts order
    set cells [topcells]
    dict set cells ldo_div ports FB {m1 10000 140 10300 440 3}
    errof {ldo::topplan $ports $insts $order $cells}
} -result {ldo top: port FB of ldo_div lies at neither edge of it}
test ldolayout-topplan-row "an instance that the row does not place, or a row name the netlist lacks, fails" -body {
    lassign [ldo::topnets build/netlist/ldo.spice ldo] ports insts order
    list [errof {ldo::topplan $ports [concat $insts [list {xextra ldo_zero {VIN g zg GND}}]] $order [topcells]}] \
         [errof {ldo::topplan $ports [lrange $insts 1 end] $order [topcells]}]
} -result {{ldo top: instance xextra has no place in the row} {ldo top: the netlist has no instance xls}}
test ldolayout-topplan-nolayout "a cell with no layout fails" -body {
    lassign [ldo::topnets build/netlist/ldo.spice ldo] ports insts order
    errof {ldo::topplan $ports $insts $order [dict remove [topcells] ldo_zero]}
} -result {ldo top: no layout of ldo_zero}
