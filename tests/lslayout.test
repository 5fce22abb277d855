set ::ls_procs_only 1
source [file join $::root layout ls.tcl]
unset ::ls_procs_only

set lsdir [file join $::root build tests lslayout]
file delete -force $lsdir
file mkdir $lsdir

# a copy of the shifter's netlist with one edit
proc lsnetlist {name map} {
    set f [open build/netlist/ls.spice]
    set text [read $f]
    close $f
    set path [file join $::lsdir $name.spice]
    set f [open $path w]
    puts -nonewline $f [string map $map $text]
    close $f
    return $path
}

# sizes of a netline or a netlist line: {L W nf}
proc lssizes {line} {
    set out {}
    foreach key {L W nf} {
        regexp "(?:^|\\s)$key=(\[0-9.\]+)" $line -> value
        lappend out [expr {double($value)}]
    }
    return $out
}

test lslayout-rows "the floorplan places every transistor of the netlist once, outputs on the right" -body {
    lassign [ls::units build/netlist/ls.spice] ports sides rows
    list [llength [dict get $rows top]] [llength [dict get $rows bottom]] $sides
} -result {2 9 {VIN left VDDL left EN left OUT right OUTB right GND left}}

test lslayout-sizes "each unit has the size and nets of its netlist line" -body {
    lassign [ls::units build/netlist/ls.spice] ports sides rows
    set bad {}
    set lines [dict create]
    foreach line [spicedevs build/netlist/ls.spice] { dict set lines [lindex $line 0] $line }
    foreach u [concat [dict get $rows top] [dict get $rows bottom]] {
        set netline [dict get $u netline]
        set name [lindex $netline 0]
        set line [dict get $lines $name]
        if {[lssizes $netline] ne [lssizes $line] || [lrange $netline 1 5] ne [lrange $line 1 5]} {
            lappend bad $name
        }
    }
    list [dict size $lines] $bad
} -result {11 {}}

test lslayout-spacing "in the plan of ls, metal 1 and metal 2 that do not touch keep 140 nm" -body {
    lassign [ls::units build/netlist/ls.spice] ports sides rows
    set p [lemgen::channel::plan [list top [dict get $rows top] bottom [dict get $rows bottom] ports $sides]]
    list [expr {[spacing [dict get $p shapes] m1] >= 140}] [expr {[spacing [dict get $p shapes] m2] >= 140}]
} -result {1 1}
test lslayout-follows "a wider MLPA in the netlist gives a wider MLPA unit" -body {
    set path [lsnetlist wide {{XMLPA OUTB OUT VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1 } {XMLPA OUTB OUT VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 }}]
    lassign [ls::units $path] ports sides rows
    set u [lsearch -inline -glob [dict get $rows bottom] {*netline {XMLPA *}*}]
    lssizes [dict get $u netline]
} -result {1.0 4.0 1.0}

test lslayout-extra "a transistor the floorplan does not place fails" -body {
    set path [lsnetlist extra {{XMLK OUT y GND GND} {XMLZ OUT y GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XMLK OUT y GND GND}}]
    errof {ls::units $path}
} -result {MLZ of the netlist is placed 0 times by the floorplan}

test lslayout-missing "a transistor of the floorplan missing from the netlist fails" -body {
    set path [lsnetlist missing {XMLK XMLQ}]
    errof {ls::units $path}
} -result {floorplan names MLK, which the netlist does not hold}

test lslayout-nosize "a transistor line with no plain W fails" -body {
    set path [lsnetlist nosize {{L=0.5 W=3 nf=1} {L=0.5 W={3} nf=1}}]
    errof {ls::units $path}
} -match glob -result {*: MLNA has no plain W= in: XMLNA *}

test lslayout-resistor "a line that is no kit device fails" -body {
    set path [lsnetlist resistor {XMLK {RX OUT y 1k
XMLK}}]
    errof {ls::units $path}
} -match glob -result {*: no device of the kit in: RX OUT y 1k}

test lslayout-twice "a transistor the floorplan places twice fails" -body {
    set saved $ls::floorplan
    dict set ls::floorplan top {MLY1 MLY2 MLK}
    set msg [errof {ls::units build/netlist/ls.spice}]
    set ls::floorplan $saved
    set msg
} -result {MLK of the netlist is placed 2 times by the floorplan}

test lslayout-fingers "W that does not divide into nf fingers, or a size that is no whole nm, fails" -body {
    set odd [lsnetlist odd {{L=0.5 W=3 nf=1} {L=0.5 W=3.005 nf=2}}]
    set fine [lsnetlist fine {{L=0.5 W=3 nf=1} {L=0.5 W=3.0004 nf=1}}]
    list [errof {ls::units $odd}] [errof {ls::units $fine}]
} -result {{MLNB: W = 3.005 um does not divide into 2 fingers} {MLNB W = 3.0004 um is not a whole number of nm}}

test lslayout-nf "nf = 0 or nf = 2.0 fails" -body {
    set zero [lsnetlist nf0 {{L=0.5 W=3 nf=1} {L=0.5 W=3 nf=0}}]
    set real [lsnetlist nf2 {{L=0.5 W=3 nf=1} {L=0.5 W=3 nf=2.0}}]
    list [errof {ls::units $zero}] [errof {ls::units $real}]
} -match glob -result {{*: MLNA has nf = 0, not a whole number of fingers} {*: MLNA has nf = 2.0, not a whole number of fingers}}

test lslayout-mult "a transistor with m = 2 fails" -body {
    set path [lsnetlist mult {{XMLK OUT y GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1} {XMLK OUT y GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=2}}]
    errof {ls::units $path}
} -match glob -result {*: MLK has m = 2; repeat the instance instead}

test lslayout-repeat "an instance given twice fails" -body {
    set path [lsnetlist repeat {{XMLK OUT y GND GND} {XMLK OUT y GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XMLK OUT y GND GND}}]
    errof {ls::units $path}
} -match glob -result {*: MLK is given twice}

test lslayout-empty "a subcircuit with no device fails" -body {
    set path [file join $::lsdir empty.spice]
    set f [open $path w]
    puts $f ".subckt ls VIN VDDL EN OUT OUTB GND\n.ends"
    close $f
    errof {ls::units $path}
} -match glob -result {*: subcircuit ls has no device}

test lslayout-nocell "a netlist without the subcircuit fails" -body {
    set path [lsnetlist nocell {{.subckt ls } {.subckt other }}]
    errof {ls::units $path}
} -match glob -result {*: no subcircuit ls}

test lslayout-script-bad "the layout script fails on a bad netlist and writes nothing" -body {
    set out [file join $::lsdir badout]
    set ::env(LS_NETLIST) [file join $::lsdir nofile.spice]
    set ::env(LS_OUT) $out
    lassign [runcmd magic -dnull -noconsole -rcfile $::magicrc layout/ls.tcl] status text
    unset ::env(LS_NETLIST) ::env(LS_OUT)
    list $status [regexp {ls layout failed: couldn.t open} $text] [file exists $out]
} -result {1 1 0}

# damaged copies for the layout checker: a ring cut across its left side in
# MLNA, the left dummy of MLNB taken away
set script [string map [list @ROOT@ $::root @OUT@ $lsdir] {
cd @ROOT@
set ::ls_procs_only 1
source layout/ls.tcl
package require lemgen
set ::env(CHECKER_OUT) @OUT@
source tests/cases/checker/damage.tcl

proc nodummy {shapes} {
    set diff [lindex [lsearch -all -inline -regexp $shapes {^(ndiff|pdiff|mvndiff|mvpdiff) }] 0]
    lassign $diff - dx0 dy0 dx1 dy1
    set stripes {}
    foreach s $shapes {
        lassign $s type x0 y0 x1 y1
        if {$type eq "poly" && $y0 < $dy0 && $y1 > $dy1} { lappend stripes $s }
    }
    set signal [lindex [lsort -integer -index 1 $stripes] 1]
    set out {}
    foreach s $shapes {
        lassign $s type x0 y0 x1 y1
        if {$type in {poly pc} && $x1 <= [lindex $signal 1]} continue
        lappend out $s
    }
    return $out
}

proc lsdraw {cell rows sides} {
    set plan [lemgen::channel::plan [list top [dict get $rows top] bottom [dict get $rows bottom] ports $sides]]
    magic::cellname create $cell
    magic::load $cell
    lemgen::paint [dict get $plan shapes]
    lemgen::route::labels [dict get $plan labels]
    magic::gds write [file join @OUT@ $cell.gds]
    puts "lslayout: wrote $cell"
}

lassign [ls::units build/netlist/ls.spice] ports sides rows
lsdraw ls_clean $rows $sides
set bottom [dict get $rows bottom]
set i [lsearch -glob $bottom {*netline {XMLNA *}*}]
set u [lindex $bottom $i]
dict set u shapes [checker_gap [dict get $u shapes] 500]
dict set rows bottom [lreplace $bottom $i $i $u]
lsdraw ls_ringcut $rows $sides
set i [lsearch -glob $bottom {*netline {XMLNB *}*}]
set u [lindex $bottom $i]
dict set u shapes [nodummy [dict get $u shapes]]
dict set rows bottom [lreplace $bottom $i $i $u]
lsdraw ls_nodummy $rows $sides
exit 0
}]
set lsdrawn [magicrun $script]
test lslayout-damaged-drawn "Magic draws the clean and the damaged copies" -body {
    list [lindex $lsdrawn 0] [regexp -all {lslayout: wrote} [lindex $lsdrawn 1]]
} -result {0 3}

proc lscheck {cell} {
    set python /opt/eda/bin/python
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { set python $::env(PYTHON_EXE) }
    lassign [runcmd $python checker/check_layout.py [file join $::lsdir $cell.gds]] status out
    set kinds {}
    foreach line [split $out \n] {
        if {[regexp {^(ring open|ring well|ring oxide|dummy missing): } $line -> kind]} { lappend kinds $kind }
    }
    return [list $status [lsort -unique $kinds] [lindex [split $out \n] end]]
}
test lslayout-checker-clean "the checker finds nothing in ls" -body {
    lscheck ls_clean
} -result {0 {} {checked 33 gates in 11 rings, 11 strips: 0 findings}}
test lslayout-checker-ringcut "the checker finds MLNA's cut ring" -body {
    lscheck ls_ringcut
} -result {1 {{ring open}} {checked 33 gates in 10 rings, 11 strips: 3 findings}}
test lslayout-checker-nodummy "the checker finds MLNB's lost dummy" -body {
    lscheck ls_nodummy
} -result {1 {{dummy missing}} {checked 32 gates in 11 rings, 11 strips: 1 findings}}
