# Shared by the MiM cases: a caparray as lemgen::caparray draws it, with
# shapes of the layers under the MiM placed from the lower left corner of
# its first unit, written as $CHECKER_OUT/CASE.gds. Lengths in nm.

source [file join [file dirname [info script]] damage.tcl]

# capm box of the first unit
proc checker_first {shapes} {
    return [lrange [lindex [lsearch -all -inline -index 0 $shapes mimcap] 0] 1 end]
}

# the first unit's capm is printed for the test
proc checker_mim {case params under} {
    set array [lemgen::caparray::shapes $params]
    set shapes [dict get $array shapes]
    lassign [checker_first $shapes] x0 y0 x1 y1
    checker_write $case [concat $shapes [lemgen::move $under $x0 $y0 1]] [dict get $array labels]
    puts [format "checker case %s: first capm at (%.3f, %.3f) um" $case \
              [expr {($x0 + $x1) / 2000.0}] [expr {($y0 + $y1) / 2000.0}]]
}

# a box over the whole array and the given distance beyond it
proc checker_plane {type params distance} {
    set shapes [dict get [lemgen::caparray::shapes $params] shapes]
    lassign [checker_first $shapes] ux0 uy0
    lassign [lemgen::bbox $shapes] x0 y0 x1 y1
    return [list $type [expr {$x0 - $ux0 - $distance}] [expr {$y0 - $uy0 - $distance}] \
                       [expr {$x1 - $ux0 + $distance}] [expr {$y1 - $uy0 + $distance}]]
}
