set checker_python /opt/eda/bin/python
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set checker_python $::env(PYTHON_EXE)
}
set checker_out [file join $::root build tests checker]
set checker_cases [file join $::testdir cases checker]
file delete -force $checker_out
file mkdir [file join $checker_out cases] [file join $checker_out empty]

proc checker_exec {args} { runcmd {*}$args }

# each GDS is checked once
set checker_runs [dict create]
proc checker_run {args} {
    if {![dict exists $::checker_runs $args]} {
        dict set ::checker_runs $args [checker_exec $::checker_python checker/check_layout.py {*}$args]
    }
    return [dict get $::checker_runs $args]
}

proc checker_gds {magdir gdsdir} {
    set ::env(LEMGEN_MAG) $magdir
    set ::env(LEMGEN_GDS) $gdsdir
    set result [checker_exec magic -dnull -noconsole -rcfile $::magicrc checker/gds.tcl]
    unset ::env(LEMGEN_MAG) ::env(LEMGEN_GDS)
    return $result
}

proc checker_last {out} {
    return [lindex [split $out \n] end]
}

set checker_kinds {^(ring open|ring well|ring oxide|dummy missing|mim straddle): }

# finding lines, locations and the numbers of unlabelled nets left out,
# each kind once
proc checker_findings {out} {
    set found {}
    foreach line [split $out \n] {
        if {[regexp $::checker_kinds $line]} {
            regsub -all {at \([-0-9.]+, [-0-9.]+\) um} $line at line
            regsub -all {\$[0-9]+} $line {$n} line
            lappend found $line
        }
    }
    return [lsort -unique $found]
}

# GDS of every sample
set checker_samples [lsort [glob -nocomplain -tails -directory build/mag *.mag]]
set checker_written [checker_gds [file join $::root build mag] [file join $checker_out gds]]
test checker-gds "gds.tcl writes one GDS for every .mag in build/mag" -body {
    lassign $checker_written status out
    set wrote [regexp -all -line {^gds: wrote \S+\.gds$} $out]
    list $status [expr {$wrote > 0 && $wrote == [llength $checker_samples]}]
} -result {0 1}
test checker-gds-none "gds.tcl with no .mag file: exit 1, says so" -body {
    lassign [checker_gds [file join $checker_out empty] [file join $checker_out nogds]] status out
    list $status [regexp -inline -line {^gds: no \.mag file in .*$} $out]
} -match glob -result {1 {{gds: no .mag file in */empty}}}
test checker-gds-unwritable "gds.tcl into a folder that takes no file: exit 1, says so" -body {
    lassign [checker_gds [file join $::root build mag] /proc] status out
    list $status [regexp -inline -line {^gds: writing .* failed$} $out]
} -match glob -result {1 {{gds: writing /proc/*.gds failed}}}

# one Magic run for every case; damage.tcl, rings.tcl, mim.tcl and res.tcl
# hold shared procs
set script ""
foreach recipe [lsort [glob -directory $checker_cases *.tcl]] {
    set case [file rootname [file tail $recipe]]
    if {$case in {damage rings mim res}} continue
    append script [string map [list CASE $case RECIPE $recipe] {
        if {[catch {source RECIPE} err]} { puts "CASE failed: $err" }
    }]
}
set ::env(CHECKER_OUT) [file join $checker_out cases]
set checker_magic [magicrun "$script\nexit 0\n"]
unset ::env(CHECKER_OUT)
test checker-magic "Magic draws and writes every case" -body {
    lassign $checker_magic status out
    list $status [regexp -all -inline -line {^\S+ failed: .*$} $out]
} -result {0 {}}

proc checker_case {case} {
    return [file join $::checker_out cases $case.gds]
}

proc checker_end {case} {
    if {[regexp -line "^checker case $case: end gate at (.*)\$" [lindex $::checker_magic 1] -> at]} {
        return $at
    }
    return "no location from the recipe"
}

proc checker_capm {case} {
    if {[regexp -line "^checker case $case: first capm at (.*)\$" [lindex $::checker_magic 1] -> at]} {
        return $at
    }
    return "no location from the recipe"
}

proc checker_bar {case} {
    if {[regexp -line "^checker case $case: end bar at (.*)\$" [lindex $::checker_magic 1] -> at]} {
        return $at
    }
    return "no location from the recipe"
}

# every MOS sample of the sign-off list
set checker_signoff {}
set f [open signoff/prims.toml]
foreach cell [regexp -all -inline {"prim_(?:mos|ccpair|mirror)_[A-Za-z0-9_]+"} [read $f]] {
    lappend checker_signoff [string trim $cell \"]
}
close $f
test checker-signoff-list "the sign-off list holds the MOS samples of the tables" -body {
    set rows 0
    foreach prim {mos ccpair mirror} {
        incr rows [llength [sampletable tests/cases/prims/$prim.txt]]
    }
    list [llength $checker_signoff] [expr {[llength $checker_signoff] == $rows}]
} -match glob -result {* 1}
foreach cell $checker_signoff {
    test checker-sample-$cell "$cell: no finding, exit 0" -body {
        lassign [checker_run [file join $checker_out gds $cell.gds] --list] status out
        set lines [split $out \n]
        list $status [lsearch -all -inline -not -glob [lrange $lines 0 end-1] {strip at *}] [lindex $lines end]
    } -match glob -result {0 {} {checked * gates in 1 rings, * strips: 0 findings}}
}

# hand counts: a strip holds its signal fingers and the dummies at both
# ends; a ccpair row holds half of each device's nf fingers, and mirror n5v_1
# two reference and two output fingers
foreach {cell want} {
    prim_mos_n5v_nf16 {
        {strip at * 18 gates: dummy signal signal signal signal signal signal signal signal signal signal signal signal signal signal signal signal dummy}
        {checked 18 gates in 1 rings, 1 strips: 0 findings}}
    prim_mos_p5v_nf16_d2 {
        {strip at * 20 gates: dummy dummy signal signal signal signal signal signal signal signal signal signal signal signal signal signal signal signal dummy dummy}
        {checked 20 gates in 1 rings, 1 strips: 0 findings}}
    prim_ccpair_n5v_nf2 {
        {strip at * 4 gates: dummy signal signal dummy}
        {strip at * 4 gates: dummy signal signal dummy}
        {checked 8 gates in 1 rings, 2 strips: 0 findings}}
    prim_mirror_n5v_1 {
        {strip at * 6 gates: dummy signal signal signal signal dummy}
        {checked 6 gates in 1 rings, 1 strips: 0 findings}}
} {
    test checker-count-$cell "$cell: gates, rings and strips as counted from its parameters" -body {
        lassign [checker_run [file join $checker_out gds $cell.gds] --list] status out
        list $status {*}[split $out \n]
    } -match glob -result [list 0 {*}$want]
}

# damaged cases and clean ones
foreach {case status last found} {
    gap1u 1 {checked 4 gates in 0 rings, 1 strips: 4 findings}
        {{ring open: checker_gap1u: thin-oxide n gate at: the p+ tap ring outside nwell round it is not closed}}
    gap5nm 1 {checked 4 gates in 0 rings, 1 strips: 4 findings}
        {{ring open: checker_gap5nm: thin-oxide n gate at: the p+ tap ring outside nwell round it is not closed}}
    notch 0 {checked 4 gates in 1 rings, 1 strips: 0 findings} {}
    noring 1 {checked 4 gates in 0 rings, 1 strips: 4 findings}
        {{ring open: checker_noring: thin-oxide n gate at: no p+ tap ring outside nwell encloses it}}
    wrongkind 1 {checked 4 gates in 1 rings, 1 strips: 4 findings}
        {{ring open: checker_wrongkind: thin-oxide n gate at: the wrong kind of ring (n+ tap ring inside nwell) encloses it}}
    wrongkind_hv 1 {checked 4 gates in 1 rings, 1 strips: 4 findings}
        {{ring open: checker_wrongkind_hv: thick-oxide n gate at: the wrong kind of ring (n+ tap ring inside nwell) encloses it}}
    swapped 1 {checked 8 gates in 2 rings, 2 strips: 8 findings}
        {{ring open: checker_swapped: thin-oxide n gate at: the wrong kind of ring (n+ tap ring inside nwell) encloses it}
         {ring open: checker_swapped: thin-oxide p gate at: the wrong kind of ring (p+ tap ring outside nwell) encloses it}}
    noleft 1 {checked 4 gates in 1 rings, 1 strips: 1 findings}
        {{dummy missing: checker_noleft: strip at: first gate at is a signal gate (poly on net G, diffusion beyond it on net S)}}
    noright 1 {checked 3 gates in 1 rings, 1 strips: 1 findings}
        {{dummy missing: checker_noright: strip at: last gate at is a signal gate (poly on net G, diffusion beyond it on net S)}}
    vertical 1 {checked 3 gates in 1 rings, 1 strips: 1 findings}
        {{dummy missing: checker_vertical: strip at: last gate at is a signal gate (poly on net G, diffusion beyond it on net S)}}
    joined 1 {checked 5 gates in 1 rings, 1 strips: 1 findings}
        {{dummy missing: checker_joined: strip at: last gate at is a signal gate (poly on net G, diffusion beyond it on net D)}}
    loneleft 1 {checked 2 gates in 1 rings, 1 strips: 1 findings}
        {{dummy missing: checker_loneleft: strip at: last gate at is a signal gate (poly on net G, diffusion beyond it on net D)}}
    loneright 1 {checked 2 gates in 1 rings, 1 strips: 1 findings}
        {{dummy missing: checker_loneright: strip at: first gate at is a signal gate (poly on net G, diffusion beyond it on net S)}}
    pair 0 {checked 8 gates in 2 rings, 2 strips: 0 findings} {}
    single 0 {checked 1 gates in 1 rings, 1 strips: 0 findings} {}
    edge 0 {checked 1 gates in 1 rings, 1 strips: 0 findings} {}
    near 0 {checked 1 gates in 1 rings, 1 strips: 0 findings} {}
    noouter 0 {checked 5 gates in 1 rings, 1 strips: 0 findings} {}
    island 1 {checked 4 gates in 1 rings, 1 strips: 4 findings}
        {{ring well: checker_island: thin-oxide p gate at: its nwell is apart from the nwell of the n+ tap ring inside nwell at round it}}
    island5nm 1 {checked 4 gates in 1 rings, 1 strips: 4 findings}
        {{ring well: checker_island5nm: thin-oxide p gate at: its nwell is apart from the nwell of the n+ tap ring inside nwell at round it}}
    islandbridge 0 {checked 4 gates in 1 rings, 1 strips: 0 findings} {}
    nowell 1 {checked 4 gates in 1 rings, 1 strips: 4 findings}
        {{ring well: checker_nowell: thin-oxide p gate at: no nwell under it, though the n+ tap ring inside nwell at round it sits in nwell}}
    thinring 1 {checked 4 gates in 1 rings, 1 strips: 4 findings}
        {{ring oxide: checker_thinring: thick-oxide n gate at: the p+ tap ring outside nwell at round it is thin-oxide (no hvi 75/20 on its tap)}}
    thickring 1 {checked 4 gates in 1 rings, 1 strips: 4 findings}
        {{ring oxide: checker_thickring: thin-oxide n gate at: the p+ tap ring outside nwell at round it is thick-oxide (hvi 75/20 on its tap)}}
    thinring_p 1 {checked 4 gates in 1 rings, 1 strips: 4 findings}
        {{ring oxide: checker_thinring_p: thick-oxide p gate at: the n+ tap ring inside nwell at round it is thin-oxide (no hvi 75/20 on its tap)}}
    thickring_p 1 {checked 4 gates in 1 rings, 1 strips: 4 findings}
        {{ring oxide: checker_thickring_p: thin-oxide p gate at: the n+ tap ring inside nwell at round it is thick-oxide (hvi 75/20 on its tap)}}
    piece1065nm 1 {checked 4 gates in 1 rings, 1 strips: 4 findings}
        {{ring oxide: checker_piece1065nm: thick-oxide n gate at: the p+ tap ring outside nwell at round it is thin-oxide at (no hvi 75/20 on its tap there)}}
    piece1060nm 0 {checked 4 gates in 1 rings, 1 strips: 0 findings} {}
    mimdiff 1 {checked 0 gates in 0 rings, 0 strips, 2 capm plates: 1 findings}
        {{mim straddle: checker_mimdiff: capm at straddles diff 65/20 at (the capm must lie wholly inside or wholly outside diff)}}
    mimpoly 1 {checked 0 gates in 0 rings, 0 strips, 2 capm plates: 1 findings}
        {{mim straddle: checker_mimpoly: capm at straddles poly 66/20 at (the capm must lie wholly inside or wholly outside poly)}}
    mimmet1 1 {checked 0 gates in 0 rings, 0 strips, 2 capm plates: 2 findings}
        {{mim straddle: checker_mimmet1: capm at straddles met1 68/20 at (the capm must lie wholly inside or wholly outside met1)}}
    miminside 1 {checked 0 gates in 0 rings, 0 strips, 2 capm plates: 1 findings}
        {{mim straddle: checker_miminside: capm at straddles li1 67/20 at (the capm must lie wholly inside or wholly outside li1)}}
    mimplane 0 {checked 0 gates in 0 rings, 0 strips, 4 capm plates: 0 findings} {}
    mimclean 0 {checked 0 gates in 0 rings, 0 strips, 16 capm plates: 0 findings} {}
    mimmos 1 {checked 4 gates in 1 rings, 1 strips, 1 capm plates: 5 findings}
        {{mim straddle: checker_mimmos: capm at straddles diff 65/20 at (the capm must lie wholly inside or wholly outside diff)}
         {mim straddle: checker_mimmos: capm at straddles li1 67/20 at (the capm must lie wholly inside or wholly outside li1)}
         {mim straddle: checker_mimmos: capm at straddles met1 68/20 at (the capm must lie wholly inside or wholly outside met1)}
         {mim straddle: checker_mimmos: capm at straddles poly 66/20 at (the capm must lie wholly inside or wholly outside poly)}
         {mim straddle: checker_mimmos: capm at straddles tap 65/44 at (the capm must lie wholly inside or wholly outside tap)}}
    resclean 0 {checked 0 gates in 1 rings, 0 strips, 6 resistor bars: 0 findings} {}
    resfirst 1 {checked 0 gates in 1 rings, 0 strips, 6 resistor bars: 1 findings}
        {{dummy missing: checker_resfirst: resistor row at: first bar at is a signal bar (its ends on nets $n and $n)}}
    reslast 1 {checked 0 gates in 1 rings, 0 strips, 6 resistor bars: 1 findings}
        {{dummy missing: checker_reslast: resistor row at: last bar at is a signal bar (its ends on nets $n and $n)}}
    resturned 1 {checked 0 gates in 1 rings, 0 strips, 6 resistor bars: 1 findings}
        {{dummy missing: checker_resturned: resistor row at: last bar at is a signal bar (its ends on nets $n and $n)}}
    reslone 0 {checked 0 gates in 1 rings, 0 strips, 1 resistor bars: 0 findings} {}
    resonedummy 1 {checked 0 gates in 1 rings, 0 strips, 2 resistor bars: 1 findings}
        {{dummy missing: checker_resonedummy: resistor row at: first bar at is a signal bar (its ends on nets R1A and R1B)}}
} {
    test checker-case-$case "case $case: exit $status, [expr {$status ? "its findings" : "no finding"}]" -body {
        lassign [checker_run [checker_case $case]] code out
        set others [expr {[llength [split $out \n]] - 1 - [regexp -all -line $::checker_kinds $out]}]
        list $code $others [checker_last $out] [checker_findings $out]
    } -result [list $status 0 $last [list {*}$found]]
}

# the end gate's location, from the recipe's own shapes
foreach case {noleft noright joined loneleft loneright} {
    test checker-where-$case "case $case: the finding names the end gate's location" -body {
        lassign [checker_run [checker_case $case]] code out
        set at [checker_end $case]
        list $code [string match "*gate at $at is a signal gate*" $out] $at
    } -match glob -result {1 1 {(*) um}}
}

# the thin piece, left of the gates and level with the ring's centre
test checker-where-piece1065nm "case piece1065nm: the finding names the thin piece halfway up the ring's left side" -body {
    lassign [checker_run [checker_case piece1065nm]] code out
    set at {\(([-0-9.]+), ([-0-9.]+)\) um}
    regexp -line "gate at $at: the .* at $at round it is thin-oxide at $at " $out -> gx - - ry px py
    list $code [expr {$px < $gx}] [expr {$py == $ry}]
} -result {1 1 1}

# the straddled unit, from the recipe's own shapes
foreach case {mimdiff mimpoly miminside} {
    test checker-where-$case "case $case: the finding names the first unit's capm" -body {
        lassign [checker_run [checker_case $case]] code out
        set at [checker_capm $case]
        list $code [string match "*: capm at $at straddles *" $out] $at
    } -match glob -result {1 1 {(*) um}}
}

# the end bar, from the recipe's own shapes
foreach case {resfirst reslast resturned} {
    test checker-where-$case "case $case: the finding names the end bar's location" -body {
        lassign [checker_run [checker_case $case]] code out
        set at [checker_bar $case]
        list $code [string match "*bar at $at is a signal bar*" $out] $at
    } -match glob -result {1 1 {(*) um}}
}

# caparray samples: one capm plate a unit, dummies included
foreach row [sampletable tests/cases/prims/caparray.txt] {
    set name [dict get $row name]
    set dummies [dict get $row dummies]
    set plates [expr {([dict get $row rows] + 2 * $dummies) * ([dict get $row cols] + 2 * $dummies)}]
    test checker-sample-prim_caparray_$name "prim_caparray_$name: no finding, exit 0, $plates capm plates" -body {
        lassign [checker_run [file join $checker_out gds prim_caparray_$name.gds]] status out
        list $status $out
    } -result [list 0 "checked 0 gates in 0 rings, 0 strips, $plates capm plates: 0 findings"]
}

# resarray samples: one row of the segments with the dummies at both ends
foreach row [sampletable tests/cases/prims/resarray.txt] {
    set name [dict get $row name]
    set dummies [lrepeat [dict get $row dummies] dummy]
    set roles [concat $dummies [lrepeat [tcl::mathop::+ {*}[dict get $row counts]] signal] $dummies]
    set bars [llength $roles]
    test checker-sample-prim_resarray_$name "prim_resarray_$name: no finding, exit 0, $bars resistor bars" -body {
        lassign [checker_run [file join $checker_out gds prim_resarray_$name.gds] --list] status out
        list $status {*}[split $out \n]
    } -match glob -result [list 0 "resistor row at * $bars bars: $roles" \
                               "checked 0 gates in 1 rings, 0 strips, $bars resistor bars: 0 findings"]
}

# cannot run
set checker_made [checker_exec $checker_python -c {
import sys
import klayout.db as db
db.Layout().write(sys.argv[1])
layout = db.Layout()
layout.create_cell("first")
layout.create_cell("second")
layout.write(sys.argv[2])
layout = db.Layout()
bare = layout.create_cell("bare")
bare.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
bare.shapes(layout.layer(66, 13)).insert(db.Box(0, 2000, 350, 3000))
layout.write(sys.argv[3])
} [checker_case empty] [checker_case two] [checker_case bare]]
test checker-made "a layout with no cell, one with two top cells and one with no device are written" -body {
    set checker_made
} -result {0 {}}
foreach {case arguments want} [list \
    missing  [list [checker_case missing]]                          {*: no such file} \
    garbled  [list [file join $checker_cases garbled.txt]]          {*: not a GDS file} \
    bare     [list [checker_case bare]]                             {bare: no MOS gate (poly over diff) (no diff 65/20 or poly 66/20), no MiM (capm 89/44) and no resistor bar (poly under res 66/13)} \
    implants [list [checker_case implants]]                         {*lies under both nsdm and psdm alike*} \
    notop    [list [checker_case single] nocell]                    {*: no cell nocell} \
    empty    [list [checker_case empty]]                            {*: no top cell} \
    two      [list [checker_case two]]                              {*: 2 top cells (*); name one} \
    noargs   {}                                                      {usage: *FILE.gds *} \
] {
    test checker-cannot-$case "$case: exit 2, says why" -body {
        lassign [checker_run {*}$arguments] status out
        list $status [expr {[regexp -line {^check_layout: cannot run: (.*)$} $out -> why] ? $why : $out}]
    } -match glob -result [list 2 $want]
}

# under klayout -b -r
foreach {case options status want} [list \
    clean  [list input=[file join $checker_out gds prim_mos_n5v_nf16.gds] top=prim_mos_n5v_nf16 list=1] 0 \
        {{strip at * 18 gates: dummy signal * signal dummy} {checked 18 gates in 1 rings, 1 strips: 0 findings}} \
    damage [list input=[checker_case noleft]] 1 \
        {{dummy missing: checker_noleft: *} {checked 4 gates in 1 rings, 1 strips: 1 findings}} \
    mim    [list input=[checker_case mimdiff] list=1] 1 \
        {{capm at * 5.000 x 5.000 um} {capm at * 5.000 x 5.000 um} {mim straddle: checker_mimdiff: *}
         {checked 0 gates in 0 rings, 0 strips, 2 capm plates: 1 findings}} \
    res    [list input=[checker_case reslast] list=1] 1 \
        {{resistor row at * 6 bars: dummy signal signal signal signal signal} {dummy missing: checker_reslast: *}
         {checked 0 gates in 1 rings, 0 strips, 6 resistor bars: 1 findings}} \
] {
    test checker-klayout-$case "klayout -b -r, $case: exit $status" -body {
        set defines {}
        foreach option $options { lappend defines -rd $option }
        lassign [checker_exec klayout -b -r checker/check_layout.py {*}$defines] code out
        list $code {*}[split $out \n]
    } -match glob -result [list $status {*}$want]
}
