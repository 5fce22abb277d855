# capacitances of a netlist as {net1 net2} -> farad, the pair sorted
proc caps {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set out {}
    foreach line [split $text \n] {
        if {![string match -nocase c* $line]} continue
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
            error "$path: unparsed capacitor line '$line'"
        }
        lassign $line name a b value
        set key [lsort [list $a $b]]
        if {[dict exists $out $key]} { set value [expr {[dict get $out $key] + $value}] }
        dict set out $key $value
    }
    if {![dict size $out]} { error "$path: no capacitor" }
    return $out
}

# the worst relative difference between a capacitance and its counterpart
# with A and B exchanged, and the pair it belongs to.
proc asymmetry {capmap} {
    set worst 0.0
    set where none
    dict for {key value} $capmap {
        set other [lsort [string map {DA DB DB DA GA GB GB GA} $key]]
        if {$other eq $key} continue
        set twin [expr {[dict exists $capmap $other] ? [dict get $capmap $other] : 0.0}]
        set diff [expr {abs($value - $twin) / max($value, $twin)}]
        if {$diff > $worst} {
            set worst $diff
            set where [join [lsort [list $key $other]] " ~ "]
        }
    }
    return [list $worst $where]
}

proc symmetric {capmap} {
    lassign [asymmetry $capmap] worst where
    return [format "%s %.4f %s" [expr {$worst <= 0.01 ? "same" : "differ"}] $worst $where]
}

# the check itself, on made-up values just inside and just past 1 %, with
# either device the larger
test symmetry-inside "A 0.9 % above B is the same wiring" -body {
    symmetric {{B DA} 1.009e-15 {B DB} 1.0e-15 {DA S} 2e-15 {DB S} 2e-15}
} -result {same 0.0089 B DA ~ B DB}
test symmetry-past-a "A 1.1 % above B differs" -body {
    symmetric {{B DA} 1.011e-15 {B DB} 1.0e-15}
} -result {differ 0.0109 B DA ~ B DB}
test symmetry-past-b "B 1.1 % above A differs" -body {
    symmetric {{B DA} 1.0e-15 {B DB} 1.011e-15}
} -result {differ 0.0109 B DA ~ B DB}
test symmetry-missing-twin "an A capacitance with no B counterpart differs" -body {
    symmetric {{DA GA} 1e-16 {B S} 1e-15}
} -result {differ 1.0000 DA GA ~ DB GB}
test symmetry-garbled "a capacitor line that does not parse is an error" -body {
    set path [tcltest::makeFile "Cw0 B DA 1e-15\nCw1 B DB\n" garbled_caps.spice]
    errof [list caps $path]
} -match glob -result {*unparsed capacitor line 'Cw1 B DB'*}
test symmetry-none "a netlist with no capacitor is an error" -body {
    set path [tcltest::makeFile "X0 DA GA S B nfet\n" nocaps.spice]
    errof [list caps $path]
} -match glob -result {*no capacitor*}

set ccells {}
foreach row [sampletable tests/cases/prims/ccpair.txt] {
    lappend ccells prim_ccpair_[dict get $row name]
}
set rc [catch {exec signoff extract signoff/prims.toml {*}$ccells 2>@1} msg]
test symmetry-extract "signoff extract writes every ccpair sample's netlist" -body {
    set rc
} -result 0
foreach cell $ccells {
    test symmetry-$cell "$cell: A and B wiring capacitances agree within 1 %" -body {
        lindex [symmetric [caps build/extracted/$cell.spice]] 0
    } -result same
}
