proc size {rect} {
    lassign $rect type x0 y0 x1 y1
    list $type [expr {$x1 - $x0}] [expr {$y1 - $y0}]
}

# via stack
test route-via "a via: cut grown by via.4a, met1 pad long in x, met2 pad long in y" -body {
    lmap r [lemgen::route::via 1000 2000 x y] {size $r}
} -result {{v1 260 260} {m1 320 260} {m2 260 320}}
test route-via-centre "a via's cut is centred on its point" -body {
    lemgen::bbox [lemgen::route::via 1000 2000 y x] v1
} -result {870 1870 1130 2130}
test route-via-offgrid "a via centre off the grid fails" -body {
    errof {lemgen::route::via 1002 0}
} -result {lemgen route: parameter via centre x = 1002 nm is off the 5 nm manufacturing grid (x.1)}
test route-via-direction "a via pad direction other than x or y fails" -body {
    list [errof {lemgen::route::via 0 0 z}] [errof {lemgen::route::via 0 0 x xy}]
} -result {{lemgen route: parameter via m1 direction = 'z' is not one of: x, y} {lemgen route: parameter via m2 direction = 'xy' is not one of: x, y}}

# wires
test route-wire-l "an L wire: two rectangles that fill the corner" -body {
    lemgen::route::wire m2 300 {{0 0} {0 5000} {2000 5000}}
} -result {{m2 -150 -150 150 5150} {m2 -150 4850 2150 5150}}
test route-wire-diagonal "a diagonal segment fails" -body {
    errof {lemgen::route::wire m1 300 {{0 0} {1000 1000}}}
} -result {lemgen route: wire segment {0 0} to {1000 1000} is not horizontal or vertical}
test route-wire-point "a segment with no length fails" -body {
    errof {lemgen::route::wire m1 300 {{0 0} {0 0}}}
} -result {lemgen route: wire segment at {0 0} has no length}
test route-wire-one "a wire of one point fails" -body {
    errof {lemgen::route::wire m1 300 {{0 0}}}
} -result {lemgen route: a wire needs two points or more, got '{0 0}'}
test route-wire-narrow "a met1 wire just under met1.1 fails" -body {
    errof {lemgen::route::wire m1 130 {{0 0} {5000 0}}}
} -result {lemgen route: parameter width = 130 nm is below the minimum 140 nm (met1.1)}
test route-wire-min "a met1 wire of exactly met1.1 is drawn" -body {
    lemgen::route::wire m1 140 {{0 0} {5000 0}}
} -result {{m1 -70 -70 5070 70}}
test route-wire-odd "a width whose half is off the grid fails" -body {
    errof {lemgen::route::wire m2 305 {{0 0} {5000 0}}}
} -match glob -result {lemgen route: parameter width = 305 nm is not a multiple of 10 nm*}
test route-wire-area "a met2 stub just under met2.6 fails" -body {
    errof {lemgen::route::wire m2 140 {{0 0} {340 0}}}
} -result {lemgen route: m2 wire through '{0 0} {340 0}' covers at most 67200 nm2, below the 67600 nm2 of met2.6}
test route-wire-area-edge "a met2 stub just over met2.6 is drawn" -body {
    llength [lemgen::route::wire m2 140 {{0 0} {345 0}}]
} -result 1
test route-wire-layer "a wire on a layer other than met1 or met2 fails" -body {
    errof {lemgen::route::wire m3 300 {{0 0} {5000 0}}}
} -result {lemgen route: wire layer 'm3' is not one of: m1, m2}
test route-wire-garbled "a point that is not two numbers fails" -body {
    errof {lemgen::route::wire m1 300 {{0 0} {5000}}}
} -result {lemgen route: wire point 1 '5000' is not {x y}}

# pins
test route-pin "a pin is its text, layer, box and port" -body {
    lemgen::route::pin VIN m1 {0 0 300 300} 1
} -result {VIN m1 0 0 300 300 1}
test route-pin-text "a pin text that is no plain name fails" -body {
    errof {lemgen::route::pin 1VIN m1 {0 0 300 300}}
} -result {lemgen route: parameter pin text = '1VIN' is not a plain instance name}
test route-pin-empty "an empty pin box fails" -body {
    errof {lemgen::route::pin VIN m1 {0 0 0 300}}
} -result {lemgen route: pin box {0 0 0 300} of VIN is empty}
test route-pin-layer "a pin on a layer other than met1 or met2 fails" -body {
    errof {lemgen::route::pin VIN li {0 0 300 300}}
} -result {lemgen route: pin layer 'li' is not one of: m1, m2}
test route-pin-garbled "a pin box of three numbers, one off the grid, one empty in y fail" -body {
    list [errof {lemgen::route::pin VIN m1 {0 0 300}}] [errof {lemgen::route::pin VIN m1 {0 0 302 300}}] \
         [errof {lemgen::route::pin VIN m1 {0 300 300 300}}]
} -result {{lemgen route: pin box '0 0 300' is not {x0 y0 x1 y1}} {lemgen route: parameter pin box x1 = 302 nm is off the 5 nm manufacturing grid (x.1)} {lemgen route: pin box {0 300 300 300} of VIN is empty}}
test route-pin-port "a negative port number fails" -body {
    errof {lemgen::route::pin VIN m1 {0 0 300 300} -1}
} -result {lemgen route: parameter pin port = -1 is below the minimum 0}
test route-labels-gap "port numbers with a gap fail before anything is painted" -body {
    errof {lemgen::route::labels [list [lemgen::route::pin A m1 {0 0 300 300} 1] [lemgen::route::pin B m1 {0 500 300 800} 3]]}
} -result {lemgen route: port numbers 1, 3 do not run from 1 without a gap}
test route-labels-twice "a port number given twice fails before anything is painted" -body {
    errof {lemgen::route::labels [list [lemgen::route::pin A m1 {0 0 300 300} 1] [lemgen::route::pin B m1 {0 500 300 800} 1]]}
} -result {lemgen route: port 1 is given to both A and B}

# units
set ::unitbase {mos {kind nfet_g5v0d10v5 w 3000 l 500 nf 1 name MA} nets {D out G in S gnd B gnd}}
proc unitmsg {args} { errof [list lemgen::unit::shapes [dict merge $::unitbase $args]] }
test unit-pins "a unit brings source, bulk, gate and drain to its lower edge, left to right, a pitch apart" -body {
    set u [lemgen::unit::shapes $::unitbase]
    set pins [dict get $u pins]
    set xs [lmap p $pins {lindex $p 1}]
    set gaps [lmap a [lrange $xs 0 end-1] b [lrange $xs 1 end] {expr {$b - $a >= 440}}]
    list [lmap p $pins {lindex $p 0}] $gaps
} -result {{gnd gnd in out} {1 1 1}}
test unit-edge "the device and its ring start at y = 0; only the exits reach below" -body {
    set u [lemgen::unit::shapes $::unitbase]
    lsort -unique [lmap s [dict get $u shapes] {expr {[lindex $s 2] < 0 ? [lindex $s 0] : "-"}}]
} -result {- m2}
test unit-ring "a unit's ring is of the device's kind, its gate via inside the hole" -body {
    set u [lemgen::unit::shapes $::unitbase]
    set tap [lemgen::bbox [dict get $u shapes] {mvpsd}]
    set via [lindex [lsearch -all -inline -index 0 [dict get $u shapes] v1] 0]
    lassign $tap tx0 ty0 tx1 ty1
    lassign $via - vx0 vy0 vx1 vy1
    list [dict get $u ring] [expr {$vx0 > $tx0 + 410 && $vy0 > $ty0 + 410 && $vx1 < $tx1 - 410}]
} -result {ptap_hv 1}
test unit-netline "a unit's netline carries the terminals' nets" -body {
    dict get [lemgen::unit::shapes $::unitbase] netline
} -result {XMA out in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 nf=1 m=1}
test unit-gate-top "a unit refuses gate top" -body {
    unitmsg mos {kind nfet_g5v0d10v5 w 3000 l 500 gate top}
} -match glob -result {lemgen unit: parameter mos gives gate = 'top'*}
test unit-no-bulk "a unit with no bulk net fails" -body {
    unitmsg nets {D out G in S gnd}
} -result {lemgen unit: parameter nets = 'D out G in S gnd' has no net for terminal B}
test unit-extra "a unit with a fifth terminal fails" -body {
    unitmsg nets {D out G in S gnd B gnd X y}
} -result {lemgen unit: parameter nets names terminal 'X' (allowed: D, G, S, B)}
test unit-bad-mos "a unit passes the mos checks on" -body {
    unitmsg mos {kind nfet_g5v0d10v5 w 415 l 500}
} -match glob -result {lemgen mos: parameter w = 415 nm is below the minimum 420 nm*}
test unit-garbled "a unit given no name value pairs fails" -body {
    list [unitmsg nets {D out G}] [unitmsg mos {kind nfet_01v8 w}]
} -result {{lemgen unit: parameter nets = 'D out G' is not terminal net pairs} {lemgen unit: parameter mos = 'kind nfet_01v8 w' is not name value pairs}}
test unit-at "a unit refuses a place of its own" -body {
    unitmsg mos {kind nfet_g5v0d10v5 w 3000 l 500 at {0 0}}
} -result {lemgen unit: parameter mos gives at; a unit is placed by the caller}
test unit-net-name "a net that is no plain name fails" -body {
    unitmsg nets {D out G in S gnd B 0gnd}
} -result {lemgen unit: parameter nets B = '0gnd' is not a plain instance name}
test unit-width-pad "a wire width just under the via pad fails, the pad's width is drawn" -body {
    list [unitmsg width 250] [llength [dict get [lemgen::unit::shapes [dict merge $::unitbase {width 260}]] pins]]
} -result {{lemgen unit: parameter width = 250 nm is below the minimum 260 nm (via.1a + 2 x via.4a, the via pad)} 4}
test unit-width-odd "a wire width whose half is off the grid fails" -body {
    unitmsg width 265
} -result {lemgen unit: parameter width = 265 nm is not a multiple of 10 nm, so its centre line would be off the grid}
test unit-strap-narrow "a strap lower than the wire width fails" -body {
    unitmsg mos {kind nfet_g5v0d10v5 w 3000 l 500 strap 260}
} -result {lemgen unit: the S strap is 260 nm high, below the wire width 300 nm}
test unit-exits-close "wires so wide that two exits come within a pitch fail" -body {
    unitmsg mos {kind nfet_01v8 w 1000 l 150 dummies 0 strap 1000} width 700
} -match glob -result {lemgen unit: two exits of M1 lie * nm apart, below the pitch 840 nm of 700 nm wires}
test unit-pins-multi "a multi-finger, long pfet_01v8 keeps its exits in order, a pitch apart" -body {
    set u [lemgen::unit::shapes {mos {kind pfet_01v8 w 1000 l 4000 nf 3 name MP} nets {D d G g S s B b}}]
    set xs [lmap p [dict get $u pins] {lindex $p 1}]
    list [lmap p [dict get $u pins] {lindex $p 0}] \
        [lmap a [lrange $xs 0 end-1] b [lrange $xs 1 end] {expr {$b - $a >= 440}}] [dict get $u ring]
} -result {{s b g d} {1 1 1} ntap}

# the lower row's shift
test channel-offset-none "rows whose exits are a pitch apart need no shift" -body {
    lemgen::channel::offset {{a 0}} {{b 440}} 440 50 10
} -result 0
test channel-offset-over "a lower exit under an upper one moves a pitch, rounded up to a step" -body {
    lemgen::channel::offset {{a 0}} {{b 0}} 440 50 10
} -result 450
test channel-offset-order "a lower exit right of an upper one moves less" -body {
    list [lemgen::channel::offset {{a 0}} {{b 300}} 440 50 10] [lemgen::channel::offset {{a 300}} {{b 0}} 440 50 20]
} -result {150 750}
test channel-offset-none-found "no shift within the steps fails" -body {
    errof {lemgen::channel::offset {{a 0}} {{b 0}} 440 50 8}
} -result {lemgen channel: no shift of the lower row up to 400 nm in 50 nm steps keeps its exits a pitch of 440 nm from the upper row's}

# plans
set ::ua [lemgen::unit::shapes {mos {kind nfet_01v8 w 1000 l 150 name MA} nets {D mid G in S gnd B gnd}}]
set ::ub [lemgen::unit::shapes {mos {kind pfet_01v8 w 1000 l 150 name MB} nets {D mid G in S vdd B vdd}}]
test channel-plan "a plan: one track a net, nets in order of their leftmost exit, ports labelled by number" -body {
    set p [lemgen::channel::plan [list top [list $::ub] bottom [list $::ua] ports {in left vdd left gnd left mid right}]]
    list [dict keys [dict get $p tracks]] [lmap l [dict get $p labels] {list [lindex $l 0] [lindex $l 6]}] \
        [expr {[dict get $p height] >= 2000}]
} -result {{vdd in gnd mid} {{vdd 2} {in 1} {gnd 3} {mid 4}} 1}
test channel-plan-ports-edge "a left port's label is at the left end, a right port's at the right" -body {
    set p [lemgen::channel::plan [list top [list $::ub] bottom [list $::ua] ports {in left mid right}]]
    lassign [dict get $p bbox] x0 y0 x1 y1
    set in [lsearch -inline -index 0 [dict get $p labels] in]
    set mid [lsearch -inline -index 0 [dict get $p labels] mid]
    list [expr {[lindex $in 2] == $x0}] [expr {[lindex $mid 4] == $x1}]
} -result {1 1}
test channel-plan-lone "a net with one exit that is no port fails" -body {
    errof {lemgen::channel::plan [list top [list $::ub] bottom {} ports {}]}
} -match glob -result {lemgen channel: net * has one exit and is no port}
test channel-plan-port-missing "a port with no exit fails" -body {
    errof {lemgen::channel::plan [list top [list $::ub] bottom [list $::ua] ports {VOUT right}]}
} -result {lemgen channel: port VOUT has no exit in either row}
test channel-plan-gap "a gap under nwell.8 fails" -body {
    errof {lemgen::channel::plan [list top [list $::ub] bottom [list $::ua] gap 1995]}
} -result {lemgen channel: parameter gap = 1995 nm is below the minimum 2000 nm (nwell.8)}
test channel-plan-width "units with wires of another width fail, wider or narrower, in either row" -body {
    set wide [lemgen::unit::shapes {mos {kind nfet_01v8 w 1000 l 150 name MW} nets {D mid G in S gnd B gnd} width 400}]
    list [errof {lemgen::channel::plan [list top [list $::ub] bottom [list $::ua] width 400]}] \
         [errof {lemgen::channel::plan [list top [list $::ub] bottom [list $::ua $wide]]}]
} -result {{lemgen channel: unit 0 of the top row has wires 300 nm wide, not 400 nm} {lemgen channel: unit 1 of the bottom row has wires 400 nm wide, not 300 nm}}
test channel-plan-width-pad "a channel width under the via pad fails before the units are compared" -body {
    errof {lemgen::channel::plan [list top [list $::ub] bottom [list $::ua] width 250]}
} -result {lemgen channel: parameter width = 250 nm is below the minimum 260 nm (via.1a + 2 x via.4a, the via pad)}
test channel-plan-garbled "a row that holds no unit fails" -body {
    list [errof {lemgen::channel::plan [list top {{a b c}} bottom {}]}] \
         [errof {lemgen::channel::plan [list top [list $::ub] bottom {{shapes {} pins {} bbox {} params {}}}]}]
} -result {{lemgen channel: unit 0 of the top row is not a unit (no shapes)} {lemgen channel: unit 0 of the bottom row is not a unit (no wire width)}}
test channel-plan-steps "a step off the grid or a negative step count fails" -body {
    list [errof {lemgen::channel::plan [list top [list $::ub] bottom [list $::ua] step 52]}] \
         [errof {lemgen::channel::plan [list top [list $::ub] bottom [list $::ua] steps -1]}]
} -result {{lemgen channel: parameter step = 52 nm is off the 5 nm manufacturing grid (x.1)} {lemgen channel: parameter steps = -1 is below the minimum 0}}
test channel-plan-ports-bad "ports that are no pairs, a side that is no side, a net given twice fail" -body {
    list [errof {lemgen::channel::plan [list top [list $::ub] bottom [list $::ua] ports {in}]}] \
         [errof {lemgen::channel::plan [list top [list $::ub] bottom [list $::ua] ports {in up}]}] \
         [errof {lemgen::channel::plan [list top [list $::ub] bottom [list $::ua] ports {in left in right}]}]
} -result {{lemgen channel: parameter ports = 'in' is not net side pairs} {lemgen channel: parameter ports side of in = 'up' is not one of: left, right} {lemgen channel: parameter ports names in twice}}
test channel-plan-edge-port "a port whose one exit lies at the plan's edge gets a track a width long" -body {
    set p [lemgen::channel::plan [list top [list $::ub] bottom {} ports {vdd left mid right in left}]]
    set y [dict get $p tracks mid]
    set track [lsearch -inline -regexp [dict get $p shapes] "^m1 \\S+ [expr {$y - 150}] "]
    expr {[lindex $track 3] - [lindex $track 1] >= 300}
} -result 1

test channel-spacing-case "the spacing measure finds 139 nm, 140 nm, and none between pieces joined by a third" -body {
    list [spacing {{m2 0 0 300 300} {m2 439 0 739 300}} m2] [spacing {{m2 0 0 300 300} {m2 440 0 740 300}} m2] \
         [spacing {{m2 0 0 300 300} {m2 400 0 700 300} {m2 0 300 700 600}} m2]
} -result {139 140 {}}
test channel-plan-empty "two empty rows fail" -body {
    errof {lemgen::channel::plan {top {} bottom {}}}
} -result {lemgen channel: both rows are empty}
