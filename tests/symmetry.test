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
proc asymmetry {capmap {swap {DA DB DB DA GA GB GB GA}}} {
    set worst 0.0
    set where none
    dict for {key value} $capmap {
        set other [lsort [lmap net $key { expr {[dict exists $swap $net] ? [dict get $swap $net] : $net} }]]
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

proc symmetric {capmap {swap {DA DB DB DA GA GB GB GA}}} {
    lassign [asymmetry $capmap $swap] worst where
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

# the input pair of the regulator's amplifier, in its part: gates on INP and
# INN, drains on d1 and d2. With R+C extraction a net comes in pieces
# (NET__...), which are summed here.
proc netcaps {path} {
    set out {}
    dict for {key value} [caps $path] {
        set nets [lsort [lmap net $key { regsub {__.*$} $net {} }]]
        if {[llength [lsort -unique $nets]] < 2} continue
        dict set out $nets [expr {([dict exists $out $nets] ? [dict get $out $nets] : 0.0) + $value}]
    }
    return $out
}
test symmetry-netcaps "pieces of one net are summed and a net's own pieces dropped" -body {
    set path [tcltest::makeFile "C1 d1__a GND 1e-15\nC2 d1__b GND 2e-15\nC3 d1__a d1__b 5e-15\n" pieces.spice]
    set out [netcaps $path]
    list [dict keys $out] [format %.3g [dict get $out {GND d1}]]
} -result {{{GND d1}} 3e-15}
set pairswap {d1 d2 d2 d1 INP INN INN INP}
test symmetry-pair-swap "the pair's check with d1 3 % above d2 differs, and with d2 3 % above d1" -body {
    list [symmetric {{GND d1} 1.03e-15 {GND d2} 1e-15} $pairswap] \
         [symmetric {{GND d1} 1e-15 {GND d2} 1.03e-15} $pairswap]
} -result {{differ 0.0291 GND d1 ~ GND d2} {differ 0.0291 GND d1 ~ GND d2}}
set otarc [catch {exec signoff extract signoff/ldo_parts.toml ldo_ota 2>@1} otamsg]
test symmetry-ldo-ota-extract "signoff extract writes the amplifier part's netlist and GDS" -body {
    list $otarc [file exists build/extracted/ldo_ota.gds]
} -result {0 1}
test symmetry-ldo-ota-centroid "ldo_ota: the gates on INP and on INN share one centroid" -body {
    set python /opt/eda/bin/python
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { set python $::env(PYTHON_EXE) }
    lassign [runcmd $python tools/centroid.py build/extracted/ldo_ota.gds INP INN] status out
    puts "symmetry: ldo_ota: [lindex [split $out \n] end]"
    list $status [lindex [split $out \n] end]
} -match glob -result {0 {centroid distance * nm (limit 5 nm): pass}}
test symmetry-ldo-ota-wiring "ldo_ota: the wiring capacitances of d1, INP and of d2, INN agree within 1 %" -body {
    set result [symmetric [netcaps build/extracted/ldo_ota.spice] $pairswap]
    puts "symmetry: ldo_ota: $result"
    lindex $result 0
} -result same
