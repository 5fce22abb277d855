# the reference current is 2.5 uA per square of the reference (W nf / L)

proc ratiorun {args} { runcmd tclsh tools/mirror_ratio.tcl {*}$args }

set mirrors {}
foreach row [sampletable tests/cases/prims/mirror.txt] {
    lappend mirrors prim_mirror_[dict get $row name] $row
}
set rc [catch {exec signoff extract signoff/prims.toml {*}[dict keys $mirrors] 2>@1} msg]
test mirror-extract "signoff extract writes every mirror sample's netlist" -body {
    set missing {}
    foreach cell [dict keys $mirrors] {
        if {![file exists build/extracted/$cell.spice]} { lappend missing $cell }
    }
    list $rc $missing
} -result {0 {}}

foreach {cell row} $mirrors {
    dict with row {}
    set iref [expr {2.5e-6 * $w * $nf / $l}]
    test mirror-ratio-$cell "$cell: Iout/Iref is $n within 2 %" -body {
        ratiorun build/extracted/$cell.spice $cell $kind $n -iref $iref
    } -match glob -result "0 {$cell: hand calculation $n, simulated Iout/Iref *: pass}"
}

set mc tests/cases/mirror
foreach {case want} {
    high_fail {1 {*simulated Iout/Iref 4.10* error +2.5* FAIL}}
    high_pass {0 {*simulated Iout/Iref 4.07* error +1.9* pass}}
    low_pass  {0 {*simulated Iout/Iref 3.92* error -1.9* pass}}
    low_fail  {1 {*simulated Iout/Iref 3.89* error -2.5* FAIL}}
    not_diode {1 {*FAIL (V(D1) outside the supply of 3.3 V)}}
    reversed  {1 {*simulated Iout/Iref -4.00* FAIL}}
} {
    test mirror-case-$case "ratio case $case" -body {
        ratiorun $mc/$case.spice $case nfet_g5v0d10v5 4
    } -match glob -result $want
}
foreach {case args} {
    missing       {nosuch.spice missing nfet_g5v0d10v5 4}
    garbled       {garbled.spice garbled nfet_g5v0d10v5 4}
    swapped_ports {swapped_ports.spice swapped_ports nfet_g5v0d10v5 4}
    bad_model     {bad_model.spice bad_model nfet_g5v0d10v5 4}
    nokit         {high_pass.spice high_pass nokit 4}
    n0            {high_pass.spice high_pass nfet_g5v0d10v5 0}
} {
    test mirror-cannot-$case "ratio case $case cannot run: exit 2" -body {
        set a $args
        lset a 0 $mc/[lindex $a 0]
        ratiorun {*}$a
    } -match glob -result {2 {mirror_ratio: cannot run: *}}
}
test mirror-cannot-usage "no arguments: exit 2" -body {
    lindex [ratiorun] 0
} -result 2
