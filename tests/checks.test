set base {kind nfet_01v8 w 420 l 150 nf 1 dummies 1}
proc mosmsg {args} { errof [list lemgen::mos::check [dict merge $::base $args]] }

foreach k {nfet_01v8 pfet_01v8 nfet_g5v0d10v5 pfet_g5v0d10v5} {
    test checks-w-$k "$k: w 5 nm under the minimum fails naming w, value and limit" -body {
        mosmsg kind $k w 415 l [lemgen::minlength $k]
    } -match glob -result {*parameter w = 415 nm is below the minimum 420 nm (difftap.2)*}
    test checks-wmin-$k "$k: w at the minimum passes" -body {
        mosmsg kind $k w 420 l [lemgen::minlength $k]
    } -result {no error}
}
test checks-l-offgrid "l off the 5 nm grid fails" -body { mosmsg l 152 } \
    -match glob -result {*parameter l = 152 nm is off the 5 nm manufacturing grid (x.1)*}
test checks-l-offgrid-hv "hv: l 5 nm past the minimum and 2 nm off grid fails" -body {
    mosmsg kind nfet_g5v0d10v5 l 502
} -match glob -result {*parameter l = 502 nm is off the 5 nm manufacturing grid*}
test checks-l-hv-min "hv: l 5 nm under 500 nm fails naming poly.13" -body {
    mosmsg kind pfet_g5v0d10v5 l 495
} -match glob -result {*parameter l = 495 nm is below the minimum 500 nm (poly.13)*}
test checks-l-lv-min "1.8 V: l 5 nm under 150 nm fails naming poly.1a" -body {
    mosmsg l 145
} -match glob -result {*parameter l = 145 nm is below the minimum 150 nm (poly.1a)*}
test checks-l-max "l 5 nm over the models' longest bin fails" -body { mosmsg l 20005 } \
    -match glob -result {*parameter l = 20005 nm is above the maximum 20000 nm*}
test checks-l-maxok "l at the models' longest bin passes" -body { mosmsg l 20000 } -result {no error}
test checks-nf0 "nf 0 fails" -body { mosmsg nf 0 } \
    -match glob -result {*parameter nf = 0 is below the minimum 1*}
test checks-nf1 "nf 1 passes" -body { mosmsg nf 1 } -result {no error}
test checks-dummies-neg "dummies -1 fails" -body { mosmsg dummies -1 } \
    -match glob -result {*parameter dummies = -1 is below the minimum 0*}
test checks-dummies0 "dummies 0 passes" -body { mosmsg dummies 0 } -result {no error}
test checks-nokit "the made-up kind nokit fails naming the kind and the allowed ones" -body {
    mosmsg kind nokit
} -match glob -result {*unknown device kind 'nokit' (allowed: nfet_01v8, pfet_01v8, nfet_g5v0d10v5, pfet_g5v0d10v5)*}
test checks-garbled-w "a width that is not a whole number fails" -body { mosmsg w 4.2e2 } \
    -match glob -result {*parameter w = '4.2e2' is not a whole number of nanometres*}
test checks-garbled-nf "a finger count that is not a number fails" -body { mosmsg nf two } \
    -match glob -result {*parameter nf = 'two' is not a whole number*}
test checks-unknown-param "an unknown parameter name fails" -body { mosmsg width 420 } \
    -match glob -result {*unknown parameter 'width'*}
test checks-odd-list "a parameter list of odd length fails" -body {
    errof {lemgen::mos::check {kind nfet_01v8 w}}
} -match glob -result {*parameters must be name value pairs*}
test checks-gate-side "an unknown gate side fails" -body { mosmsg gate left } \
    -match glob -result {*parameter gate = 'left' is not one of: bottom, top*}
test checks-strap "a strap 5 nm under via plus enclosure fails" -body { mosmsg strap 255 } \
    -match glob -result {*parameter strap = 255 nm is below the minimum 260 nm*}
test checks-strap-ok "a strap at via plus enclosure passes" -body { mosmsg strap 260 } -result {no error}

# ring
set rbase {box {0 0 2000 2000} kind ptap width 410}
proc ringmsg {args} { errof [list lemgen::ring::check [dict merge $::rbase $args]] }
test checks-ring-width "ring width 5 nm under licon.1 + 2 x licon.7 fails" -body { ringmsg width 405 } \
    -match glob -result {*parameter width = 405 nm is below the minimum 410 nm (licon.1 + 2 x licon.7)*}
test checks-ring-width-ok "ring width at the minimum passes" -body { ringmsg width 410 } -result {no error}
test checks-ring-offgrid "a ring box off the grid fails" -body { ringmsg box {0 3 2000 2000} } \
    -match glob -result {*parameter box y0 = 3 nm is off the 5 nm manufacturing grid*}
test checks-ring-garbled "a ring box of three numbers fails" -body { ringmsg box {0 0 2000} } \
    -match glob -result {*parameter box = '0 0 2000' is not {x0 y0 x1 y1}*}
test checks-ring-nokit "the made-up ring kind nokit fails" -body { ringmsg kind nokit } \
    -match glob -result {*unknown ring kind 'nokit'*}
test checks-ring-hole "a hole 5 nm under the minimum fails" -body {
    set h [lemgen::ring::minhole]
    ringmsg box [list 0 0 [expr {$h - 5}] 2000]
} -match glob -result {*smaller than the minimum hole*}
test checks-ring-hole-ok "a hole at the minimum passes" -body {
    set h [lemgen::ring::minhole]
    ringmsg box [list 0 0 $h $h]
} -result {no error}

# latch-up: the farthest diffusion point from the ring
test checks-latchup-wide "a 35 um by 34 um diffusion lies too far from its ring (LU.2)" -body {
    errof {lemgen::sample::plan prim_x {kind nfet_01v8 w 35000 l 150 nf 80}}
} -match glob -result {*at or beyond the 15000 nm of LU.2*}
test checks-latchup-ok "a 35 um finger, 1 finger wide, is within reach of its ring" -body {
    errof {lemgen::sample::plan prim_x {kind nfet_01v8 w 35000 l 150 nf 1}}
} -result {no error}
# the distance is the lesser of the x and y reach: both orientations
test checks-latchup-x "latch-up distance picks the narrow side: wide in x" -body {
    lemgen::ring::latchup {{ndiff 0 0 40000 1000}} {-500 -500 40500 1500}
} -result 1000.0
test checks-latchup-y "latch-up distance picks the narrow side: tall in y" -body {
    lemgen::ring::latchup {{ndiff 0 0 1000 40000}} {-500 -500 1500 40500}
} -result 1000.0
test checks-latchup-limit "latch-up distance at exactly 15 um fails, 5 nm less passes" -body {
    list [errof {lemgen::ring::latchup {{ndiff 0 0 30000 30000}} {0 0 30000 30000}}] \
         [lemgen::ring::latchup {{ndiff 0 0 29990 29990}} {0 0 29990 29990}]
} -match glob -result {*LU.2* 14995.0}

test checks-latchup-p "a p diffusion too far from its ring names LU.3, the n-tap rule" -body {
    list [errof {lemgen::ring::latchup {{mvpdiff 0 0 30000 30000}} {0 0 30000 30000}}] \
         [errof {lemgen::sample::plan prim_x {kind pfet_g5v0d10v5 w 35000 l 500 nf 80}}]
} -match glob -result {{*15000 nm of LU.3} {*15000 nm of LU.3}}
test checks-latchup-both "n and p diffusion in one hole: the farther of the two, in both orders" -body {
    set hole {0 0 40000 40000}
    set n {mvndiff 0 0 40000 2000}
    set p {mvpdiff 0 0 40000 6000}
    list [lemgen::ring::latchup [list $n $p] $hole] [lemgen::ring::latchup [list $p $n] $hole]
} -result {6000 6000}

# picking least and greatest: both orders
test checks-bbox-order "bbox is the same whichever shape comes first" -body {
    set a {m1 0 0 10 10}
    set b {m1 5 -5 20 8}
    list [lemgen::bbox [list $a $b]] [lemgen::bbox [list $b $a]]
} -result {{0 -5 20 10} {0 -5 20 10}}
test checks-hole-order "the ring hole takes the greatest clearance, in either order" -body {
    # diffusion wants 270 nm, met1 140 nm; the met1 shape reaches further left
    set d {ndiff 1000 1000 2000 2000}
    set m {m1 800 1100 1900 1900}
    list [lemgen::ring::hole [list $d $m] ptap] [lemgen::ring::hole [list $m $d] ptap]
} -result {{660 730 2270 2270} {660 730 2270 2270}}

# placement of a draw: checked before anything is painted
# (lemgen::mos::draw needs Magic only once the checks pass, so these run here)
test checks-at-offgrid "a placement off the grid fails before painting" -body {
    errof {lemgen::mos::draw {kind nfet_01v8 w 420 l 150 nf 1 at {5003 0}}}
} -match glob -result {*parameter at x = 5003 nm is off the 5 nm manufacturing grid*}
test checks-at-garbled "a placement that is not two numbers fails" -body {
    errof {lemgen::mos::draw {kind nfet_01v8 w 420 l 150 nf 1 at {5000}}}
} -match glob -result {*parameter at = '5000' is not {x y}*}
test checks-draw-odd "a draw with a parameter list of odd length fails with the parameters' message" -body {
    errof {lemgen::mos::draw {kind nfet_01v8 w}}
} -match glob -result {*parameters must be name value pairs*}
