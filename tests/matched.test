set cbase {kind nfet_g5v0d10v5 w 1000 l 500 nf 2 dummies 1}
proc ccmsg {args} { errof [list lemgen::ccpair::check [dict merge $::cbase $args]] }
set mbase {kind nfet_g5v0d10v5 w 1000 l 1000 n 1 nf 2 dummies 1}
proc mirmsg {args} { errof [list lemgen::mirror::check [dict merge $::mbase $args]] }

# ccpair limits
test matched-cc-nf0 "ccpair: nf 0 fails" -body { ccmsg nf 0 } \
    -match glob -result {lemgen ccpair: parameter nf = 0 is below the minimum 2}
test matched-cc-nf1 "ccpair: nf 1 fails" -body { ccmsg nf 1 } \
    -match glob -result {lemgen ccpair: parameter nf = 1 is below the minimum 2}
test matched-cc-nf2 "ccpair: nf 2 passes" -body { ccmsg nf 2 } -result {no error}
test matched-cc-nf3 "ccpair: an odd nf has no centroid pattern and fails naming nf" -body { ccmsg nf 3 } \
    -match glob -result {lemgen ccpair: parameter nf = 3 is odd: *}
test matched-cc-nf4 "ccpair: nf 4 passes" -body { ccmsg nf 4 } -result {no error}
test matched-cc-nokit "ccpair: the made-up kind nokit fails" -body { ccmsg kind nokit } \
    -match glob -result {*unknown device kind 'nokit'*}
test matched-cc-w "ccpair: w 5 nm under the minimum fails" -body { ccmsg w 415 } \
    -match glob -result {*parameter w = 415 nm is below the minimum 420 nm (difftap.2)*}
test matched-cc-l "ccpair: a thick-oxide l 5 nm under 500 nm fails" -body { ccmsg l 495 } \
    -match glob -result {*parameter l = 495 nm is below the minimum 500 nm (poly.13)*}
test matched-cc-dummies "ccpair: no dummies fails" -body { ccmsg dummies 0 } \
    -match glob -result {*parameter dummies = 0 is below the minimum 1*}
test matched-cc-names "ccpair: one instance name fails" -body { ccmsg names MA } \
    -match glob -result {*parameter names = 'MA' is not two instance names*}
test matched-cc-garbled "ccpair: a finger count that is not a number fails" -body { ccmsg nf four } \
    -match glob -result {*parameter nf = 'four' is not a whole number*}

# ccpair patterns
test matched-cc-auto "ccpair: the automatic pattern is ABBA.. over its complement" -body {
    list [lemgen::ccpair::autopattern 2] [lemgen::ccpair::autopattern 4] \
         [lemgen::ccpair::autopattern 6] [lemgen::ccpair::autopattern 8]
} -result {{AB BA} {ABBA BAAB} {ABBAAB BAABBA} {ABBAABBA BAABBAAB}}
test matched-cc-pattern-ok "ccpair: a pattern given as two centred rows passes" -body {
    list [ccmsg nf 4 pattern {BAAB ABBA}] [ccmsg nf 4 pattern {AABB BBAA}]
} -result {{no error} {no error}}
foreach {name pattern nf want} {
    rows1    {ABBA}           4 {*is not two rows}
    letters  {ABCA BAAB}      4 {*has a row that is not made of A and B}
    lengths  {ABBA BAABBA}    4 {*has rows of unequal length}
    rowsum   {AAAB BBBA}      4 {*has a row with 3 A and 1 B*}
    count    {AB BA}          4 {*holds 2 fingers of each device, not nf = 4}
    apart    {AABB AABB}      4 {*puts the centroids of A and B apart along the rows}
    drains   {ABAB BABA}      4 {*finger order 'ABAB' puts two devices on one drain region}
} {
    test matched-cc-pattern-$name "ccpair: pattern case $name fails" -body {
        ccmsg nf $nf pattern $pattern
    } -match glob -result $want
}

# mirror limits
test matched-mir-n0 "mirror: n 0 fails" -body { mirmsg n 0 } \
    -result {lemgen mirror: parameter n = 0 is below the minimum 1}
test matched-mir-n1 "mirror: n 1 passes" -body { mirmsg n 1 } -result {no error}
test matched-mir-n16 "mirror: n 16 passes" -body { mirmsg n 16 } -result {no error}
test matched-mir-n17 "mirror: n 17 fails" -body { mirmsg n 17 } \
    -result {lemgen mirror: parameter n = 17 is above the maximum 16}
test matched-mir-nf0 "mirror: fingers per unit 0 fails" -body { mirmsg nf 0 } \
    -result {lemgen mirror: parameter nf = 0 is below the minimum 2}
test matched-mir-nf3 "mirror: an odd finger count per unit fails naming nf" -body { mirmsg nf 3 } \
    -match glob -result {lemgen mirror: parameter nf = 3 is odd: *}
test matched-mir-nokit "mirror: the made-up kind nokit fails" -body { mirmsg kind nokit } \
    -match glob -result {*unknown device kind 'nokit'*}
test matched-mir-garbled "mirror: a ratio that is not a number fails" -body { mirmsg n 1:4 } \
    -match glob -result {*parameter n = '1:4' is not a whole number*}

# mirror finger orders: every ratio and unit size gives a palindrome (both
# centroids at the strip's centre), the right counts, and legal drains
test matched-mir-orders "mirror: n 1 to 16, nf 2, 4 and 6: palindromes with nf R and n nf O" -body {
    set bad {}
    foreach nf {2 4 6} {
        for {set n 1} {$n <= 16} {incr n} {
            set seq [lemgen::mirror::order $n $nf]
            set r [llength [lsearch -all $seq R]]
            set o [llength [lsearch -all $seq O]]
            if {$seq ne [lreverse $seq] || $r != $nf || $o != $n * $nf ||
                [catch {lemgen::strip::layout_nets mirror $seq S {R D1 O D2}}]} {
                lappend bad "n $n nf $nf: [join $seq {}]"
            }
        }
    }
    set bad
} -result {}
test matched-mir-order-examples "mirror: orders by hand for n 1, 4 and 7" -body {
    list [join [lemgen::mirror::order 1 2] {}] [join [lemgen::mirror::order 4 2] {}] \
         [join [lemgen::mirror::order 7 2] {}]
} -result {ORRO OOOORROOOO OOOOOOORROOOOOOO}

# generated netlists against a hand count:
#   ccpair n5v_nf4_w5: 4 fingers of 5 um each device -> W 20, nf 4, L 1
#   mirror n5v_4:      unit 2 fingers of 2 um -> ref W 4 nf 2; out 4 units W 16 nf 8
#   mirror p5v_7:      unit 2 fingers of 1 um -> ref W 2 nf 2; out 7 units W 14 nf 14
test matched-netlist-ccpair "ccpair n5v_nf4_w5: two devices, W and nf counted by hand" -body {
    spicedevs build/netlist/prim_ccpair_n5v_nf4_w5.spice
} -result [list \
    "XMA DA GA S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=4 m=1" \
    "XMB DB GB S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=4 m=1"]
test matched-netlist-mirror4 "mirror n5v_4: reference and 4 units, counted by hand" -body {
    spicedevs build/netlist/prim_mirror_n5v_4.spice
} -result [list \
    "XMREF D1 D1 S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=2 m=1" \
    "XMOUT D2 D1 S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=16 nf=8 m=1"]
test matched-netlist-mirror7 "mirror p5v_7: reference and 7 units, counted by hand" -body {
    spicedevs build/netlist/prim_mirror_p5v_7.spice
} -result [list \
    "XMREF D1 D1 S B sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=2 m=1" \
    "XMOUT D2 D1 S B sky130_fd_pr__pfet_g5v0d10v5 L=2 W=14 nf=14 m=1"]
test matched-netlist-ports "sample subcircuits have the ports DA DB GA GB S B and D1 D2 S B" -body {
    set out {}
    foreach {cell} {prim_ccpair_n5v_nf2 prim_mirror_n5v_1} {
        set f [open build/netlist/$cell.spice]; set t [read $f]; close $f
        regexp -line {^\.subckt (.*)$} $t -> line
        lappend out $line
    }
    set out
} -result {{prim_ccpair_n5v_nf2 DA DB GA GB S B} {prim_mirror_n5v_1 D1 D2 S B}}
