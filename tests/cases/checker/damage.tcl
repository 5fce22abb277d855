# Shared by the layout checker's cases: a mos sample planned as
# lemgen::sample::plan plans it, edited as a shape list, painted into a new
# cell and written as $CHECKER_OUT/CASE.gds. Lengths in nm.

lappend auto_path [file join [pwd] lemgen]
package require lemgen

set checker_taps {psd psc nsd nsc mvpsd mvpsc mvnsd mvnsc}
set checker_diffs {ndiff pdiff mvndiff mvpdiff}

# {device labels ring ringlabels} of a mos sample; the ring is of the
# device's own kind unless one is given
proc checker_plan {params {ring {}}} {
    set plan [lemgen::sample::plan checker_plan $params mos]
    set device [dict get $plan g shapes]
    set r [dict get $plan r]
    if {$ring ne ""} {
        set hole [lemgen::ring::hole $device $ring]
        set r [lemgen::ring::shapes [list box $hole kind $ring]]
    }
    return [list $device [dict get $plan g labels] [dict get $r shapes] [dict get $r labels]]
}

# a plan moved right
proc checker_move {plan dx} {
    lassign $plan device labels ring ringlabels
    return [list [lemgen::move $device $dx 0 1] [lemgen::move $labels $dx 0 2] \
                 [lemgen::move $ring $dx 0 1] [lemgen::move $ringlabels $dx 0 2]]
}

proc checker_write {case shapes labels} {
    set cell checker_$case
    magic::cellname create $cell
    magic::load $cell
    lemgen::paint $shapes
    lemgen::labels $labels
    set out [file join $::env(CHECKER_OUT) $case.gds]
    magic::gds write $out
    puts "checker case $case: wrote $out"
}

# rectangles of the given types with a box taken out of them
proc checker_cut {shapes types box} {
    lassign $box cx0 cy0 cx1 cy1
    set out {}
    foreach shape $shapes {
        lassign $shape type x0 y0 x1 y1
        if {$type ni $types || $x1 <= $cx0 || $x0 >= $cx1 || $y1 <= $cy0 || $y0 >= $cy1} {
            lappend out $shape
            continue
        }
        set pieces [list \
            [list $x0 $y0 $x1 [expr {min($y1, $cy0)}]] \
            [list $x0 [expr {max($y0, $cy1)}] $x1 $y1] \
            [list $x0 [expr {max($y0, $cy0)}] [expr {min($x1, $cx0)}] [expr {min($y1, $cy1)}]] \
            [list [expr {max($x0, $cx1)}] [expr {max($y0, $cy0)}] $x1 [expr {min($y1, $cy1)}]]]
        foreach piece $pieces {
            lassign $piece a b c d
            if {$c > $a && $d > $b} { lappend out [list $type $a $b $c $d] }
        }
    }
    return $out
}

# ring with a gap of the given length across its left side, halfway up;
# keep nm of tap are left standing along the inner edge
proc checker_gap {ring gap {keep 0}} {
    set tap [lemgen::bbox $ring $::checker_taps]
    lassign $tap x0 y0 x1 y1
    set inner [expr {$x0 + [lemgen::ring::minwidth]}]
    set y [lemgen::floorgrid [expr {($y0 + $y1) / 2}]]
    set box [list [expr {$x0 - 100}] $y [expr {$keep ? $inner - $keep : $inner + 100}] [expr {$y + $gap}]]
    return [checker_cut $ring $::checker_taps $box]
}

# the one diffusion strip of a device
proc checker_strip {device} {
    set strips [lsearch -all -inline -regexp $device "^([join $::checker_diffs |]) "]
    if {[llength $strips] != 1} {
        error "found [llength $strips] diffusion strips, not 1"
    }
    return [lindex $strips 0]
}

# {x0 x1} of every gate finger, in order: poly of the gate length that
# crosses the strip
proc checker_fingers {device l} {
    lassign [checker_strip $device] - sx0 sy0 sx1 sy1
    set fingers {}
    foreach shape $device {
        lassign $shape type x0 y0 x1 y1
        if {$type eq "poly" && $x1 - $x0 == $l && $y0 < $sy0 && $y1 > $sy1} {
            lappend fingers [list $x0 $x1]
        }
    }
    return [lsort -integer -index 0 $fingers]
}

# the device without the poly and poly contacts left of from or right of to
proc checker_without {device from to} {
    set out {}
    foreach shape $device {
        lassign $shape type x0 y0 x1 y1
        if {$type in {poly pc} && ($x1 <= $from || $x0 >= $to)} continue
        lappend out $shape
    }
    return $out
}

# a mos sample without the dummy at one end, written as CASE.gds; the
# case's end gate is printed for the test
proc checker_nodummy {case params side} {
    set l [dict get $params l]
    lassign [checker_plan $params] device labels ring ringlabels
    set fingers [checker_fingers $device $l]
    set nd [expr {[dict exists $params dummies] ? [dict get $params dummies] : 1}]
    if {$side eq "left"} {
        set signal [lindex $fingers $nd]
        set device [checker_without $device [lindex $signal 0] inf]
    } else {
        set signal [lindex $fingers end-$nd]
        set device [checker_without $device -inf [lindex $signal 1]]
    }
    checker_write $case [concat $device $ring] [concat $labels $ringlabels]
    puts "checker case $case: end gate at [checker_at $device $signal]"
}

# centre of a finger's gate, as the checker prints it
proc checker_at {device finger} {
    lassign [checker_strip $device] - sx0 sy0 sx1 sy1
    lassign $finger x0 x1
    return [format "(%.3f, %.3f) um" [expr {($x0 + $x1) / 2000.0}] [expr {($sy0 + $sy1) / 2000.0}]]
}

# shapes or labels mirrored about the diagonal, so rows become columns
proc checker_transpose {shapes {first 1}} {
    set out {}
    foreach shape $shapes {
        lassign [lrange $shape $first end] x0 y0 x1 y1
        lappend out [concat [lrange $shape 0 [expr {$first - 1}]] [list $y0 $x0 $y1 $x1]]
    }
    return $out
}
