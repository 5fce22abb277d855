set ::netcases [file join tests cases netlist]

# the error of reading one case, its path shortened to FILE
proc readmsg {file cell} {
    set path [file join $::netcases $file]
    string map [list $path: FILE:] [errof {lemgen::netlist::read $path $cell}]
}

# um to nm
test netlistread-nm "sizes in um come back as whole nm" -body {
    list [lemgen::netlist::nm 0.5 L] [lemgen::netlist::nm 2000 W] [lemgen::netlist::nm 0.29 W] [lemgen::netlist::nm 1e-3 W]
} -result {500 2000000 290 1}
test netlistread-nm-fine "a size just off the whole nm fails, on either side" -body {
    list [errof {lemgen::netlist::nm 3.0004 W}] [errof {lemgen::netlist::nm 2.9996 W}] [errof {lemgen::netlist::nm 0.0005 L}]
} -result {{W = 3.0004 um is not a whole number of nm} {W = 2.9996 um is not a whole number of nm} {L = 0.0005 um is not a whole number of nm}}
test netlistread-nm-garbled "a size that is no number, or no finite one, fails" -body {
    lmap v {abc {} 1u NaN Inf 1e400} { errof {lemgen::netlist::nm $v W} }
} -result {{W = 'abc' is not a number} {W = '' is not a number} {W = '1u' is not a number} {W = 'NaN' is not a number} {W = 'Inf' is not a number} {W = '1e400' is not a number}}

# a device of each kind
test netlistread-ports "ports and pin directions of the cell asked for" -body {
    lassign [lemgen::netlist::read [file join $::netcases good.spice] kinds] ports dirs devices
    list $ports $dirs [lsort [dict keys $devices]]
} -result {{VIN OUT GND} {VIN B OUT O GND B} {CC M1 M2 R1}}
test netlistread-mos "a transistor: kind, nets by terminal, L, W and nf, over continuation lines" -body {
    lassign [lemgen::netlist::read [file join $::netcases good.spice] kinds] ports dirs devices
    list [dict get $devices M1] [dict get $devices M2]
} -result {{type mos kind pfet_g5v0d10v5 nets {D OUT G g S VIN B VIN} L 0.5 W 4 nf 2} {type mos kind nfet_g5v0d10v5 nets {D g G g S GND B GND} L 2 W 1 nf 1}}
test netlistread-res "segments R1_1 to R1_3, listed out of order, make one resistor from g to OUT" -body {
    lassign [lemgen::netlist::read [file join $::netcases good.spice] kinds] ports dirs devices
    dict get $devices R1
} -result {type res kind res_high_po_0p35 nets {g OUT GND} count 3 L 10}
test netlistread-cap "units CC1 to CC3 in parallel make one MiM of three units" -body {
    lassign [lemgen::netlist::read [file join $::netcases good.spice] kinds] ports dirs devices
    dict get $devices CC
} -result {type cap kind cap_mim_m3_1 nets {OUT GND} count 3 W 30 L 20}
test netlistread-cell "the cell asked for is read, not the one before or after it" -body {
    set path [file join $::netcases good.spice]
    lmap cell {first last} { dict get [lindex [lemgen::netlist::read $path $cell] 2] M1 }
} -result {{type mos kind nfet_g5v0d10v5 nets {D B G A S GND B GND} L 1 W 2 nf 1} {type mos kind nfet_g5v0d10v5 nets {D A G A S A B A} L 4 W 8 nf 2}}

# faulty cases
foreach {cell want} {
    mos_m           {FILE: M1 has m = 2; repeat the instance instead}
    res_mult        {FILE: R1_1 has mult = 2; repeat the instance instead}
    cap_m           {FILE: C1 has m = 2; repeat the instance instead}
    mos_m_caps      {FILE: M1 has m = 2; repeat the instance instead}
    mos_mult_spaced {FILE: M1 has mult = 2; repeat the instance instead}
    nf_half         {FILE: M1 has nf = 1.5, not a whole number of fingers}
    no_l            {FILE: M1 has no plain L= in: XM1 A A A A sky130_fd_pr__nfet_g5v0d10v5 W=1 nf=1 m=1}
    res_no_l        {FILE: R1_1 has no plain L= in: XR1_1 A b GND sky130_fd_pr__res_high_po_0p35 W=0.35 mult=1 m=1}
    gap             {FILE: R1 has no piece 2 (R1_3 follows)}
    res_sizes       {FILE: the pieces of R1 differ in size}
    cap_sizes       {FILE: the pieces of CC differ in size}
    cap_apart       {FILE: the units of CC are not in parallel}
    cap_swapped     {FILE: the units of CC are not in parallel}
    chain_broken    {FILE: segment R1_2 of R1 starts at c, not at b}
    bodies          {FILE: the segments of R1 sit on bodies GND, VSS}
    mixed           {FILE: R1 mixes devices}
    both            {FILE: R1 is both a transistor and a group of segments or units}
    mos_twice       {FILE: M1 is given twice}
    res_twice       {FILE: R1_1 is given twice}
    cap_twice       {FILE: CC2 is given twice}
    unknown         {FILE: no device of the kit in: XQ1 A b GND sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1}
    plain           {FILE: no device of the kit in: R1 A GND 1k}
    res_no_number   {FILE: resistor segment RA has no number}
    empty           {FILE: subcircuit empty has no device}
    nosuchcell      {FILE: no subcircuit nosuchcell}
} {
    test netlistread-bad-$cell "$cell fails with its message" -body {
        readmsg bad.spice $cell
    } -result $want
}
test netlistread-w-fine "a W that is no whole nm is read as written and refused by nm" -body {
    lassign [lemgen::netlist::read [file join $::netcases bad.spice] w_fine] ports dirs devices
    set w [dict get $devices M1 W]
    list $w [errof {lemgen::netlist::nm $w "M1 W"}]
} -result {3.0004 {M1 W = 3.0004 um is not a whole number of nm}}
test netlistread-nofile "a missing file fails naming it" -body {
    readmsg none.spice kinds
} -result {couldn't open "tests/cases/netlist/none.spice": no such file or directory}

# the regulator's netlist, against its own X lines

# cells of a netlist: name to its X lines, continuations joined
proc netcells {path} {
    set f [open $path]
    set text [string map [list "\n+" " "] [read $f]]
    close $f
    set cells [dict create]
    set cell ""
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> cell]} { dict set cells $cell {}; continue }
        if {[regexp {^\.ends} $line]} { set cell ""; continue }
        if {$cell ne "" && [string match -nocase x* $line]} { dict lappend cells $cell $line }
    }
    return $cells
}

# the cells made of the kit's devices alone, not the top cell of instances
proc kitcells {path} {
    set out {}
    dict for {cell lines} [netcells $path] {
        set models [lmap line $lines {lindex [regexp -inline {\ssky130_fd_pr__\S+} $line] 0}]
        if {[llength $lines] && "" ni $models} { lappend out $cell }
    }
    return $out
}

set ::ldonet build/netlist/ldo.spice
test netlistread-ldo-cells "the regulator's netlist holds its eight parts" -body {
    set cells [kitcells $::ldonet]
    lmap cell {ldo_pass ldo_ota ldo_comp ldo_zero ldo_bias ldo_div ldo_ss ldo_por} { expr {$cell in $cells} }
} -result {1 1 1 1 1 1 1 1}
test netlistread-ldo "every cell of the regulator reads; each device counts as many X lines as its name and kind have" -body {
    set bad {}
    set lines [netcells $::ldonet]
    foreach cell [kitcells $::ldonet] {
        if {[catch {lemgen::netlist::read $::ldonet $cell} r]} { lappend bad "$cell: $r"; continue }
        set devices [lindex $r 2]
        set want [dict create]
        foreach line [dict get $lines $cell] {
            set name [string range [lindex $line 0] 1 end]
            if {[regexp {sky130_fd_pr__[np]fet_} $line]} {
                dict set want $name 1
            } elseif {[regexp {^(.*[0-9])_[0-9]+$} $name -> group] || [regexp {^(.*[^0-9_])[0-9]+$} $name -> group]} {
                dict incr want $group
            } else {
                lappend bad "$cell: $name has no number"
            }
        }
        set got [dict create]
        dict for {name d} $devices {
            dict set got $name [expr {[dict get $d type] eq "mos" ? 1 : [dict get $d count]}]
        }
        if {[lsort -stride 2 $got] ne [lsort -stride 2 $want]} { lappend bad "$cell: read [lsort -stride 2 $got], X lines [lsort -stride 2 $want]" }
    }
    set bad
} -result {}
