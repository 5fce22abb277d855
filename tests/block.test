set ::blockbase {
    res    {res {w 350 l 2000 counts {3 2 1}} nets {{a b} {c d} {e f}} body GND}
    cap    {cap {w 2000 l 2000 rows 2 cols 2} nets {T t B b}}
    pair   {pair {kind nfet_g5v0d10v5 w 1000 l 500 nf 2} nets {DA da DB db GA ga GB gb S s B GND}}
    mirror {mirror {kind pfet_g5v0d10v5 w 1000 l 500 n 2 nf 2} nets {D1 a D2 b S VIN B VIN}}
}
foreach kind {res cap pair mirror} {
    set ::block($kind) [lemgen::block::$kind [dict get $::blockbase $kind]]
}

proc blockmsg {kind args} {
    errof [list lemgen::block::$kind [dict merge [dict get $::blockbase $kind] $args]]
}

# per exit: an m2 of the wire width from y = 0 up, centred on its pin
proc exitsdown {b} {
    set half [expr {[dict get $b params width] / 2}]
    set heads [lmap s [dict get $b shapes] {lrange $s 0 3}]
    lmap pin [dict get $b pins] {
        set x [lindex $pin 1]
        expr {[list m2 [expr {$x - $half}] 0 [expr {$x + $half}]] in $heads}
    }
}

proc leastgap {b} {
    set xs [lsort -integer [lmap pin [dict get $b pins] {lindex $pin 1}]]
    tcl::mathfunc::min {*}[lmap a [lrange $xs 0 end-1] b [lrange $xs 1 end] {expr {$b - $a}}]
}

# margins of inner within outer: left bottom right top
proc margins {outer inner} {
    lassign $outer - ox0 oy0 ox1 oy1
    lassign $inner - ix0 iy0 ix1 iy1
    list [expr {$ix0 - $ox0}] [expr {$iy0 - $oy0}] [expr {$ox1 - $ix1}] [expr {$oy1 - $iy1}]
}

# every side at least all, two opposite sides at least opposite
proc encloses {outer inner all {opposite 0}} {
    lassign [margins $outer $inner] left bottom right top
    expr {min($left, $bottom, $right, $top) >= $all && (min($left, $right) >= $opposite || min($bottom, $top) >= $opposite)}
}

# the cut Magic places inside a drawn contact
proc cutof {rect border} {
    lassign $rect type x0 y0 x1 y1
    list cut [expr {$x0 + $border}] [expr {$y0 + $border}] [expr {$x1 - $border}] [expr {$y1 - $border}]
}

proc shapesof {shapes type} { lsearch -all -inline -index 0 $shapes $type }

proc area {rect} {
    lassign $rect - x0 y0 x1 y1
    expr {($x1 - $x0) * ($y1 - $y0)}
}

# exits, edges and the ring
foreach kind {res cap pair mirror} {
    test block-$kind-pitch "$kind block: its exits lie a pitch apart or more" -body {
        expr {[leastgap $::block($kind)] >= [lemgen::unit::pitch 300]}
    } -result 1
    test block-$kind-exits "$kind block: each exit runs down to the lower edge at y = 0" -body {
        list [lrange [dict get $::block($kind) bbox] 0 1] [lsort -unique [exitsdown $::block($kind)]]
    } -result {{0 0} 1}
}
test block-res-pins "res block: A ends leave left, B ends right, the body last" -body {
    lmap pin [dict get $::block(res) pins] {lindex $pin 0}
} -result {e c a d b f GND}
test block-cap-pins "cap block: bottom plate, then top plate" -body {
    lmap pin [dict get $::block(cap) pins] {lindex $pin 0}
} -result {b t}
test block-pair-pins "pair block: S GB DB on the left, GA DA on the right, the bulk last" -body {
    lmap pin [dict get $::block(pair) pins] {lindex $pin 0}
} -result {s gb db ga da GND}
test block-mirror-pins "mirror block: straps from the lowest, then the bulk" -body {
    lmap pin [dict get $::block(mirror) pins] {lindex $pin 0}
} -result {VIN a b VIN}

foreach {kind tap} {res psd pair mvpsd mirror mvnsd} {
    test block-$kind-bulk "$kind block: the ring's bottom is y = 0; the bulk exit runs from a via in its lower side down to it" -body {
        set b $::block($kind)
        set S [dict get $b shapes]
        set ring [concat [shapesof $S $tap] [shapesof $S nwell]]
        set bottom [tcl::mathfunc::min {*}[lmap s $ring {lindex $s 2}]]
        set side [lindex [lsort -integer -index 2 [shapesof $S $tap]] 0]
        set x [lindex [dict get $b pins] end 1]
        set via [lindex [lsort -integer -index 2 [lsearch -all -inline -regexp $S "^v1 [expr {$x - 130}] "]] 0]
        set y [expr {([lindex $via 2] + [lindex $via 4]) / 2}]
        set exit [lsearch -inline -regexp $S "^m2 [expr {$x - 150}] 0 "]
        list $bottom [expr {$y > [lindex $side 2] && $y < [lindex $side 4]}] [expr {[lindex $exit 4] >= $y}]
    } -result {0 1 1}
}

test block-cap-tab "cap block: the bottom plate's tab is the lower edge; its via2 sits on the exit and keeps capm.8" -body {
    set S [dict get $::block(cap) shapes]
    set capm [lemgen::bbox $S mimcap]
    set cut [cutof [lindex [lsort -integer -index 2 [shapesof $S v2]] 0] [lemgen::rule m2_via2_enc]]
    set x [lindex [dict get $::block(cap) pins] 0 1]
    list [lindex [lemgen::bbox [shapesof $S m3]] 1] [expr {([lindex $cut 1] + [lindex $cut 3]) / 2 == $x}] \
        [expr {[lindex $capm 1] - [lindex $cut 4] >= [lemgen::rule capm_via2_space]}]
} -result {0 1 1}
test block-cap-stack "cap block: the top plate's via stack keeps capm.11 from the capm exactly; metal 4 from the array reaches over its via3" -body {
    set S [dict get $::block(cap) shapes]
    set capm [lemgen::bbox $S mimcap]
    set pad [lindex [lsort -integer -index 1 [shapesof $S m3]] end]
    set via [lindex [lsort -integer -index 1 [shapesof $S via3]] end]
    set x [lindex [dict get $::block(cap) pins] 1 1]
    set joined 0
    foreach m4 [shapesof $S m4] {
        lassign $m4 - x0 y0 x1 y1
        if {$x0 <= [lindex $capm 2] && [encloses $m4 $via 0]} { set joined 1 }
    }
    list [expr {[lindex $pad 1] - [lindex $capm 2]}] [expr {([lindex $pad 1] + [lindex $pad 3]) / 2 == $x}] $joined
} -result {1340 1 1}

# finish
set ::finishshapes {{m2 -150 -100 1030 500}}
test block-finish "finish moves the block to the origin and its pins with it" -body {
    set b [lemgen::block::finish test {} $::finishshapes {{a 0} {b 440} {c 880}} 300]
    list [dict get $b bbox] [dict get $b pins]
} -result {{0 0 1180 600} {{a 150} {b 590} {c 1030}}}
test block-finish-close "two exits under the pitch fail, first pair or last, in any order" -body {
    list [errof {lemgen::block::finish test {} $::finishshapes {{a 0} {b 435} {c 880}} 300}] \
         [errof {lemgen::block::finish test {} $::finishshapes {{a 0} {b 440} {c 875}} 300}] \
         [errof {lemgen::block::finish test {} $::finishshapes {{c 875} {b 440} {a 0}} 300}]
} -result {{lemgen test: two exits lie 435 nm apart, below the pitch 440 nm of 300 nm wires} {lemgen test: two exits lie 435 nm apart, below the pitch 440 nm of 300 nm wires} {lemgen test: two exits lie 435 nm apart, below the pitch 440 nm of 300 nm wires}}
test block-finish-wide "the pitch follows the wire width" -body {
    errof {lemgen::block::finish test {} $::finishshapes {{a 0} {b 535}} 400}
} -result {lemgen test: two exits lie 535 nm apart, below the pitch 540 nm of 400 nm wires}

# bad input
test block-res-bad "res block: unknown option, garbled, count not whole, nets that do not fit the counts" -body {
    list [blockmsg res colour red] [errof {lemgen::block::res res}] \
        [blockmsg res res {w 350 l 2000 counts {3 2.5 1}}] \
        [blockmsg res nets {{a b} {c d}}] [blockmsg res nets {{a b} {c d e} {f g}}] \
        [blockmsg res nets {{a b} {c 1d} {e f}}] [blockmsg res body GND!]
} -result {{lemgen resblock: unknown parameter 'colour' (allowed: res, nets, body, width)} {lemgen resblock: parameters must be name value pairs, got 'res'} {lemgen resarray: parameter counts (resistor 2) = '2.5' is not a whole number} {lemgen resblock: parameter nets = '{a b} {c d}' gives 2 resistors, not the 3 of counts} {lemgen resblock: parameter nets holds 'c d e', not the two ends of a resistor} {lemgen resblock: parameter nets = '1d' is not a plain instance name} {lemgen resblock: parameter body = 'GND!' is not a plain instance name}}
test block-cap-bad "cap block: unknown option, count not whole, dummies, nets missing, extra or garbled" -body {
    list [blockmsg cap colour red] [blockmsg cap cap {w 2000 l 2000 rows 1.5 cols 2}] \
        [blockmsg cap cap {w 2000 l 2000 rows 1 cols 2 dummies 1}] \
        [blockmsg cap nets {T t}] [blockmsg cap nets {T t B b X x}] [blockmsg cap nets {T t B}] [blockmsg cap nets {T t B 0b}]
} -result {{lemgen capblock: unknown parameter 'colour' (allowed: cap, nets, width)} {lemgen caparray: parameter rows = '1.5' is not a whole number} {lemgen capblock: a caparray with dummies ties them to its bottom plate; draw it with dummies 0} {lemgen capblock: parameter nets = 'T t' has no net for terminal B} {lemgen capblock: parameter nets names terminal 'X' (allowed: T, B)} {lemgen capblock: parameter nets = 'T t B' is not terminal net pairs} {lemgen capblock: parameter nets B = '0b' is not a plain instance name}}
test block-pair-bad "pair block: unknown option, count not whole, nets missing or extra" -body {
    list [blockmsg pair colour red] [blockmsg pair pair {kind nfet_g5v0d10v5 w 1000 l 500 nf 2.5}] \
        [blockmsg pair nets {DA da DB db GA ga GB gb S s}] [blockmsg pair nets {DA da DB db GA ga GB gb S s B GND G g}]
} -result {{lemgen pairblock: unknown parameter 'colour' (allowed: pair, nets, width)} {lemgen ccpair: parameter nf = '2.5' is not a whole number} {lemgen pairblock: parameter nets = 'DA da DB db GA ga GB gb S s' has no net for terminal B} {lemgen pairblock: parameter nets names terminal 'G' (allowed: DA, DB, GA, GB, S, B)}}
test block-mirror-bad "mirror block: unknown option, count not whole, nets missing or extra" -body {
    list [blockmsg mirror colour red] [blockmsg mirror mirror {kind pfet_g5v0d10v5 w 1000 l 500 n 1.5 nf 2}] \
        [blockmsg mirror nets {D1 a D2 b S VIN}] [blockmsg mirror nets {D1 a D2 b S VIN B VIN D3 c}]
} -result {{lemgen mirrorblock: unknown parameter 'colour' (allowed: mirror, nets, width)} {lemgen mirror: parameter n = '1.5' is not a whole number} {lemgen mirrorblock: parameter nets = 'D1 a D2 b S VIN' has no net for terminal B} {lemgen mirrorblock: parameter nets names terminal 'D3' (allowed: D1, D2, S, B)}}
test block-width-bad "a wire width under the via pad, or off the grid, fails in every block" -body {
    list [blockmsg res width 250] [blockmsg cap width 265] [blockmsg pair width 250] [blockmsg mirror width 250]
} -result {{lemgen resblock: parameter width = 250 nm is below the minimum 260 nm (via.1a + 2 x via.4a, the via pad)} {lemgen capblock: parameter width = 265 nm is not a multiple of 10 nm, so its centre line would be off the grid} {lemgen pairblock: parameter width = 250 nm is below the minimum 260 nm (via.1a + 2 x via.4a, the via pad)} {lemgen mirrorblock: parameter width = 250 nm is below the minimum 260 nm (via.1a + 2 x via.4a, the via pad)}}

# metal 3 over a strap
test stack-field "a strap gets metal 3 inside it and one via2 field" -body {
    lemgen::route::stack {0 0 5000 1000}
} -result {{m3 80 80 4920 920} {v2 105 105 4895 895}}
test stack-narrow "a strap just under 490 nm either way fails" -body {
    list [errof {lemgen::route::stack {0 0 485 2000}}] [errof {lemgen::route::stack {0 0 2000 485}}] \
        [llength [lemgen::route::stack {0 0 490 2000}]]
} -result {{lemgen route: a strap of 485 x 2000 nm takes no via2; it needs 490 nm each way} {lemgen route: a strap of 2000 x 485 nm takes no via2; it needs 490 nm each way} 2}
test stack-area "a strap whose metal 3 falls just under met3.6 fails either way; 5 nm longer passes" -body {
    list [errof {lemgen::route::stack {0 0 490 885}}] [errof {lemgen::route::stack {0 0 885 490}}] \
        [area [lindex [lemgen::route::stack {0 0 490 890}] 0]]
} -result {{lemgen route: the metal 3 of a strap of 490 x 885 nm is below met3.6} {lemgen route: the metal 3 of a strap of 885 x 490 nm is below met3.6} 240900}
test stack-enclosure "every via2 lies inside the strap and the metal 3 by via2.4, via2.4a and met3.4" -body {
    lmap box {{0 0 490 890} {0 0 5000 1000} {100 200 3100 3200} {0 0 20000 1000}} {
        set S [lemgen::route::stack $box]
        set m3 [lindex [shapesof $S m3] 0]
        set ok {}
        foreach v2 [shapesof $S v2] {
            set cut [cutof $v2 [lemgen::rule m2_via2_enc]]
            lappend ok [encloses [concat m2 $box] $cut [lemgen::rule m2_via2_enc] [lemgen::rule m2_via2_enc1]] \
                [encloses $m3 $cut [lemgen::rule m3_via2_enc]] \
                [expr {min([lindex $v2 3] - [lindex $v2 1], [lindex $v2 4] - [lindex $v2 2]) >= [lemgen::rule via2_size] + 2 * [lemgen::rule m2_via2_enc]}]
        }
        list [llength [shapesof $S m3]] [lsort -unique $ok]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}
test stack-neighbours "two straps at met2.2 get metal 3 at met3.2" -body {
    set S [concat [lemgen::route::stack {0 0 3000 1000}] [lemgen::route::stack {0 1140 3000 2140}]]
    spacing $S m3
} -result 300
test stack-garbled "a box of three numbers, off the grid or not numbers fails" -body {
    list [errof {lemgen::route::stack {0 0 1000}}] [errof {lemgen::route::stack {0 0 1002 1000}}] \
        [errof {lemgen::route::stack {0 0 a 1000}}]
} -result {{lemgen route: stack box '0 0 1000' is not {x0 y0 x1 y1}} {lemgen route: parameter stack box x1 = 1002 nm is off the 5 nm manufacturing grid (x.1)} {lemgen route: parameter stack box x1 = 'a' is not a whole number of nanometres}}

# via2 and via3 on a metal 3 pad
test stack23-centre "the stack is centred on its point" -body {
    set S [lemgen::route::stack23 1000 2000]
    lsort -unique [lmap s $S {expr {([lindex $s 1] + [lindex $s 3]) / 2 == 1000 && ([lindex $s 2] + [lindex $s 4]) / 2 == 2000}}]
} -result 1
test stack23-enclosure "via2 inside the m2 and m3 pads, via3 inside the m3 and m4 pads, by the rules" -body {
    set S [lemgen::route::stack23 0 0]
    set v2 [cutof [lindex [shapesof $S v2] 0] [lemgen::rule m2_via2_enc]]
    set v3 [cutof [lindex [shapesof $S via3] 0] [lemgen::rule m3_via3_enc]]
    lassign [lmap t {m2 m3 m4} {lindex [shapesof $S $t] 0}] m2 m3 m4
    list [expr {[lindex $v2 3] - [lindex $v2 1] == [lemgen::rule via2_size]}] \
        [encloses $m2 $v2 [lemgen::rule m2_via2_enc] [lemgen::rule m2_via2_enc1]] \
        [encloses $m3 $v2 [lemgen::rule m3_via2_enc]] \
        [expr {[lindex $v3 3] - [lindex $v3 1] == [lemgen::rule via3_size]}] \
        [encloses $m3 $v3 [lemgen::rule m3_via3_enc] [lemgen::rule m3_via3_enc1]] \
        [encloses $m4 $v3 [lemgen::rule m4_via3_enc]]
} -result {1 1 1 1 1 1}
test stack23-area "each metal of the stack meets its least area" -body {
    set S [lemgen::route::stack23 0 0]
    lmap {type rule} {m2 m2_area m3 m3_area m4 m4_area} {
        expr {[area [lindex [shapesof $S $type] 0]] >= [lemgen::rule $rule]}
    }
} -result {1 1 1}
test stack23-garbled "a centre off the grid or not a number fails" -body {
    list [errof {lemgen::route::stack23 1002 0}] [errof {lemgen::route::stack23 0 y}]
} -result {{lemgen route: parameter via stack centre x = 1002 nm is off the 5 nm manufacturing grid (x.1)} {lemgen route: parameter via stack centre y = 'y' is not a whole number of nanometres}}

# stacked units
set ::stackunit {mos {kind pfet_g5v0d10v5 w 2000 l 500 nf 2 strap 1000 name MP} nets {D d G g S s B b} stack 1}
test unit-stack "a stacked unit has metal 3 and one via2 field over each of its S and D straps, which it returns" -body {
    set u [lemgen::unit::shapes $::stackunit]
    set S [dict get $u shapes]
    set straps [dict get $u straps]
    set over [lmap t {S D} {lsort -unique [lmap r [lemgen::route::stack [dict get $straps $t]] {expr {$r in $S}}]}]
    list [dict keys $straps] [llength [shapesof $S m3]] [llength [shapesof $S v2]] $over \
        [lmap t {S D} {expr {[concat m2 [dict get $straps $t]] in $S}}]
} -result {{S D} 2 2 {1 1} {1 1}}
test unit-stack-none "an unstacked unit has no metal 3 or via2 but still returns its straps" -body {
    set u [lemgen::unit::shapes [dict merge $::stackunit {stack 0}]]
    list [llength [shapesof [dict get $u shapes] m3]] [llength [shapesof [dict get $u shapes] v2]] [dict keys [dict get $u straps]]
} -result {0 0 {S D}}
test unit-stack-choice "stack other than 0 or 1 fails" -body {
    list [errof {lemgen::unit::shapes [dict merge $::stackunit {stack 2}]}] [errof {lemgen::unit::shapes [dict merge $::stackunit {stack yes}]}]
} -result {{lemgen unit: parameter stack = '2' is not one of: 0, 1} {lemgen unit: parameter stack = 'yes' is not one of: 0, 1}}
test unit-stack-wide "a stacked strap just over met2.3b's 3000 nm fails; 3000 nm is drawn" -body {
    list [errof {lemgen::unit::shapes [dict merge $::stackunit {mos {kind pfet_g5v0d10v5 w 2000 l 500 nf 2 strap 3005 name MP}}]}] \
        [llength [dict get [lemgen::unit::shapes [dict merge $::stackunit {mos {kind pfet_g5v0d10v5 w 2000 l 500 nf 2 strap 3000 name MP}}]] pins]]
} -result {{lemgen unit: a stacked strap of 3005 nm is wider than the 3000 nm that keeps met2.2 (met2.3b)} 4}
test unit-stack-narrow "a stacked unit with a strap too low for via2 fails" -body {
    errof {lemgen::unit::shapes [dict merge $::stackunit {mos {kind pfet_g5v0d10v5 w 2000 l 500 nf 2 strap 485 name MP}}]}
} -match glob -result {lemgen route: a strap of * x 485 nm takes no via2; it needs 490 nm each way}
test unit-strap-wide "an unstacked strap just over met2.3b's 3000 nm, 3.4 um long, fails as well" -body {
    errof {lemgen::unit::shapes [dict merge $::stackunit {mos {kind pfet_g5v0d10v5 w 5000 l 500 nf 4 strap 3005 name MP} stack 0}]}
} -match glob -result {lemgen unit: * 3005 nm *met2.3b*}

# DRC in Magic, one of each kind; the stacked unit is long enough for two via2 patches a strap
set ::blockscript [string map [list @BASE@ [list $::blockbase]] {
package require lemgen
set base @BASE@
magic::drc style drc(full)
proc drccount {cell shapes} {
    magic::cellname create $cell
    magic::load $cell
    lemgen::paint $shapes
    magic::select top cell
    magic::drc check
    magic::drc catchup
    set count 0
    set why {}
    foreach {text boxes} [magic::drc listall why] {
        incr count [llength $boxes]
        lappend why $text
    }
    puts "DRC $cell $count [list $why]"
}
foreach kind {res cap pair mirror} {
    drccount block_$kind [dict get [lemgen::block::$kind [dict get $base $kind]] shapes]
}
drccount unit_stack [dict get [lemgen::unit::shapes {mos {kind pfet_g5v0d10v5 w 5000 l 500 nf 8 strap 1000 name MP}
    nets {D d G g S s B b} stack 1}] shapes]
drccount stack23 [lemgen::route::stack23 0 0]
drccount stack_pair [concat {{m2 0 0 3000 1000} {m2 0 1140 3000 2140}} \
    [lemgen::route::stack {0 0 3000 1000}] [lemgen::route::stack {0 1140 3000 2140}]]
exit 0
}]
set ::blockdrc [magicrun $::blockscript]
test block-drc-run "the Magic run of the block DRC ends cleanly" -body {
    lindex $::blockdrc 0
} -result 0
foreach cell {block_res block_cap block_pair block_mirror unit_stack stack23 stack_pair} {
    test block-drc-$cell "$cell: no DRC error in Magic's full deck" -body {
        if {![regexp -line "^DRC $cell (\[0-9\]+) (.*)$" [lindex $::blockdrc 1] -> count why]} { return "no line for $cell" }
        list $count [lindex $why 0]
    } -result {0 {}}
}
