# with two equal A gates, moving one of them by d moves A's centroid by d/2
# and leaves B's.

set centroid_python /opt/eda/bin/python
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set centroid_python $::env(PYTHON_EXE)
}
set centroid_out [file join $::root build tests centroid]
set centroid_cases [file join $::testdir cases centroid]
file delete -force $centroid_out
file mkdir $centroid_out

set centroid_samples {}
foreach row [sampletable tests/cases/prims/ccpair.txt] {
    lappend centroid_samples [dict get $row name]
}

# one Magic run: every sample from build/mag, then the cases
set script "addpath [list [file join $::root build mag]]\n"
foreach name $centroid_samples {
    set cell prim_ccpair_$name
    append script [string map [list CELL $cell OUT [file join $centroid_out $cell.gds]] {
        if {[file exists build/mag/CELL.mag]} {
            load CELL
            gds write OUT
        } else {
            puts "no build/mag/CELL.mag: run make build"
        }
    }]
}
foreach case {shift0 shift10 shift15 ring} {
    append script [string map [list CASE $case OUT [file join $centroid_out $case.gds] \
                                   RECIPE [file join $centroid_cases $case.tcl]] {
        set ::env(CENTROID_GDS) OUT
        if {[catch {source RECIPE} err]} { puts "CASE failed: $err" }
    }]
}
append script "exit 0\n"
set centroid_magic [magicrun $script]
test centroid-magic "Magic writes the GDS of every sample and case" -body {
    lassign $centroid_magic status out
    list $status [regexp -all -inline -line {^(no build/mag/|\S+ failed: ).*$} $out]
} -result {0 {}}

# {exit-status output} of the tool
proc centroid_run {args} { runcmd $::centroid_python tools/centroid.py {*}$args }

proc centroid_distance {out} {
    if {![regexp -line {^centroid distance ([0-9.]+) nm \(limit [0-9.]+ nm\): (pass|FAIL)$} $out -> distance verdict]} {
        return [list none none]
    }
    return [list $distance $verdict]
}

proc centroid_of {out net} {
    if {![regexp -line "^$net: \[0-9\]+ gates, \[0-9.\]+ um2, centroid \\((\[-0-9.\]+), (\[-0-9.\]+)\\) nm$" $out -> x y]} {
        return [list none none]
    }
    return [list $x $y]
}

# want, when value lies within tol of it; else value itself, to show the miss
proc centroid_near {value want tol} {
    if {[string is double -strict $value] && abs($value - $want) <= $tol} { return $want }
    return $value
}

proc centroid_gds {name} {
    return [file join $::centroid_out $name.gds]
}

# every sample of the table
foreach name $centroid_samples {
    test centroid-sample-$name "ccpair $name: GA and GB centroids within 5 nm" -body {
        lassign [centroid_run [centroid_gds prim_ccpair_$name] GA GB] status out
        lassign [centroid_distance $out] distance verdict
        set within [expr {[string is double -strict $distance] && $distance <= 5.0 ? "within" : "beyond"}]
        list $status $within $distance $verdict $out
    } -match glob -result {0 within * pass *}
}

# the hand calculation
test centroid-shift15 "A finger moved 15 nm: 7.5 nm apart, GA moved right, GB not, fails" -body {
    lassign [centroid_run [centroid_gds shift15] GA GB] status out
    lassign [centroid_distance $out] distance verdict
    lassign [centroid_run [centroid_gds shift0] GA GB] - still
    set moved {}
    foreach net {GA GB} {
        set x [lindex [centroid_of $out $net] 0]
        set x0 [lindex [centroid_of $still $net] 0]
        lappend moved [expr {[string is double -strict $x] && [string is double -strict $x0]
                             ? [centroid_near [expr {$x - $x0}] [expr {$net eq "GA" ? 7.5 : 0.0}] 0.05] : "none"}]
    }
    list $status [centroid_near $distance 7.5 0.05] $verdict {*}$moved
} -result {1 7.5 FAIL 7.5 0.0}
test centroid-shift10 "A finger moved 10 nm: 5.0 nm apart, at the limit, passes" -body {
    lassign [centroid_run [centroid_gds shift10] GA GB] status out
    lassign [centroid_distance $out] distance verdict
    list $status [centroid_near $distance 5.0 0.05] $verdict
} -result {0 5.0 pass}

# expected y: midway between the centres of the two diffusion strips, which
# the recipe prints from the shapes it paints
set centroid_mid none
if {[regexp -line {^centroid_shift0: diffusion centres at y = ([-0-9.]+) ([-0-9.]+) nm$} \
         [lindex $centroid_magic 1] -> lower upper]} {
    set centroid_mid [expr {($lower + $upper) / 2.0}]
}
test centroid-shift0 "unmoved n5v_nf2: 0.0 nm apart, both centroids midway between the rows" -body {
    lassign [centroid_run [centroid_gds shift0] GA GB] status out
    lassign [centroid_distance $out] distance verdict
    set ys {}
    foreach net {GA GB} {
        lappend ys [centroid_near [lindex [centroid_of $out $net] 1] $centroid_mid 1.0]
    }
    list $status [centroid_near $distance 0.0 0.05] $verdict {*}$ys
} -result [list 0 0.0 pass $centroid_mid $centroid_mid]

test centroid-order "GB GA gives the distance of GA GB" -body {
    set forward [centroid_run [centroid_gds shift15] GA GB]
    set swapped [centroid_run [centroid_gds shift15] GB GA]
    list [lindex $forward 0] [lindex [centroid_distance [lindex $forward 1]] 0] \
        [lindex $swapped 0] [lindex [centroid_distance [lindex $swapped 1]] 0]
} -result {1 7.50 1 7.50}

# cannot run
foreach {case arguments want} [list \
    missing [list [centroid_gds missing] GA GB]             {*no such file} \
    garbled [list [file join $centroid_cases garbled.txt] GA GB] {*not a GDS file} \
    nolabel [list [centroid_gds shift0] GA GX]              {*no label GX} \
    nogate  [list [centroid_gds ring] GA GB]                {*no gate*} \
    noargs  {}                                               {*required*} \
] {
    test centroid-cannot-$case "$case: exit 2, cannot run" -body {
        lassign [centroid_run {*}$arguments] status out
        list $status [expr {[regexp -line {^centroid: cannot run: .*$} $out line] ? $line : $out}]
    } -match glob -result [list 2 $want]
}
