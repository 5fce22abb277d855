# Shared by the resistor cases: a resarray in its p-tap ring as
# lemgen::sample::plan plans it, edited as a shape list and written as
# $CHECKER_OUT/CASE.gds. Lengths in nm.

source [file join [file dirname [info script]] damage.tcl]

# {shapes labels ties bodies}: the array and its ring with tie bars; the
# bodies are the xhrpoly boxes in order of x
proc checker_resplan {params} {
    set plan [lemgen::sample::plan checker_resplan $params resarray]
    set g [dict get $plan g]
    set r [dict get $plan r]
    set bodies [lsort -integer -index 1 [lsearch -all -inline -index 0 [dict get $g shapes] xhrpoly]]
    return [list [concat [dict get $g shapes] [dict get $r shapes]] \
                 [concat [dict get $g labels] [dict get $r labels]] [dict get $g ties] $bodies]
}

# centre of a body, as the checker prints it
proc checker_barat {body} {
    lassign $body - x0 y0 x1 y1
    return [format "(%.3f, %.3f) um" [expr {($x0 + $x1) / 2000.0}] [expr {($y0 + $y1) / 2000.0}]]
}

# the array with the met1 tie of its first or last dummies taken out, so
# the end bar's two ends part; the end bar is printed for the test
proc checker_untie {case params side {turn 0}} {
    lassign [checker_resplan $params] shapes labels ties bodies
    set tie [lindex $ties [expr {$side eq "first" ? 0 : "end"}]]
    set index [lsearch -exact $shapes $tie]
    if {$index < 0} { error "tie $tie is not among the shapes" }
    set shapes [lreplace $shapes $index $index]
    set body [lindex $bodies [expr {$side eq "first" ? 0 : "end"}]]
    if {$turn} {
        set shapes [checker_transpose $shapes]
        set labels [checker_transpose $labels 2]
        set body [lindex [checker_transpose [list $body]] 0]
    }
    checker_write $case $shapes $labels
    puts "checker case $case: end bar at [checker_barat $body]"
}

# the array without the bars of the given columns, counted from 0, and
# without the ties and tie bars; its ring drawn anew round what is left
proc checker_resdrop {case params columns} {
    set g [lemgen::resarray::shapes $params]
    set bodies [lsort -integer -index 1 [lsearch -all -inline -index 0 [dict get $g shapes] xhrpoly]]
    lassign [lindex $bodies 0] - left - right
    set pitch [expr {[lindex $bodies 1 1] - $left}]
    set shapes {}
    foreach shape [dict get $g shapes] {
        lassign $shape type x0 y0 x1 y1
        set column [expr {round((($x0 + $x1) - ($left + $right)) / 2.0 / $pitch)}]
        if {$column in $columns} continue
        lappend shapes $shape
    }
    set hole [lemgen::ring::hole $shapes ptap]
    set ring [lemgen::ring::shapes [list box $hole kind ptap]]
    checker_write $case [concat $shapes [dict get $ring shapes]] \
        [concat [dict get $g labels] [dict get $ring labels]]
}
