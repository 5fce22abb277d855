source [file join $::root xschem gen_ldo.tcl]

set ldonet build/netlist/ldo.spice
set ldocells {ldo ldo_bias ldo_ota ldo_comp ldo_ss ldo_zero ldo_div ldo_pass ldo_por ls}

proc readtext {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# subcircuits of a netlist: name -> {ports lines}, continuation lines joined;
# lines outside a subcircuit go under the name ""
proc subckts {path} {
    set ports [dict create]
    set lines [dict create]
    set name ""
    foreach line [split [string map [list "\n+" " "] [readtext $path]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            set name [lindex $line 1]
            dict set ports $name [lrange $line 2 end]
            dict set lines $name {}
        } elseif {$word eq ".ends"} {
            set name ""
        } else {
            dict lappend lines $name $line
        }
    }
    set out [dict create]
    dict for {name body} $lines {
        dict set out $name [list [expr {[dict exists $ports $name] ? [dict get $ports $name] : {}}] $body]
    }
    return $out
}

# the reference topology with the sizes of the table
namespace eval xref {
    # junction areas, perimeters and diffusion squares as the kit's symbols
    # give them, with 0.29 um of diffusion beyond each gate
    proc fet {name} {
        set d [dict get [ldo::table] $name]
        dict with d {}
        set finger [expr {double($W) / $nf}]
        set drains [expr {($nf + 1) / 2}]
        set sources [expr {($nf + 2) / 2}]
        format "sky130_fd_pr__%s W=%s L=%s nf=%s ad=%g as=%g pd=%g ps=%g nrd=%g nrs=%g" $kind $W $L $nf \
            [expr {$drains * $finger * 0.29}] [expr {$sources * $finger * 0.29}] \
            [expr {2 * $drains * ($finger + 0.29)}] [expr {2 * $sources * ($finger + 0.29)}] \
            [expr {0.29 / $W}] [expr {0.29 / $W}]
    }
    proc chain {name from to body} {
        set d [dict get [ldo::table] $name]
        set n [dict get $d count]
        set sep [expr {[string is digit [string index $name end]] ? "_" : ""}]
        set lines {}
        for {set i 1} {$i <= $n} {incr i} {
            set a [expr {$i == 1 ? $from : "[string tolower $name]$sep[expr {$i - 1}]"}]
            set b [expr {$i == $n ? $to : "[string tolower $name]$sep$i"}]
            lappend lines "X$name$sep$i $a $b $body sky130_fd_pr__[dict get $d kind] l=[dict get $d L]"
        }
        join $lines \n
    }
    proc units {name top bottom} {
        set d [dict get [ldo::table] $name]
        set lines {}
        for {set i 1} {$i <= [dict get $d count]} {incr i} {
            lappend lines "X$name$i $top $bottom sky130_fd_pr__[dict get $d kind] W=[dict get $d W] L=[dict get $d L] m=1"
        }
        join $lines \n
    }
}
set refnet [file join [tcltest::temporaryDirectory] ldo_ref.spice]
set f [open $refnet w]
puts $f [namespace eval xref [list subst [readtext tests/cases/ldo/topology.spice]]]
close $f

# ports and subcircuits
test xschem-ports "ldo.spice: .subckt ldo VIN VOUT VSNS GND VREF EN VDDL" -body {
    regexp -line -inline {^\.subckt ldo .*$} [readtext $ldonet]
} -result {{.subckt ldo VIN VOUT VSNS GND VREF EN VDDL}}

test xschem-subckts "ldo.spice: the subcircuits and port orders of the reference topology" -body {
    set net [subckts $ldonet]
    set out {}
    foreach cell $ldocells {
        lappend out $cell [expr {[dict exists $net $cell] ? [lindex [dict get $net $cell] 0] : "missing"}]
    }
    list [lsort [dict keys $net]] $out
} -result [list [lsort $ldocells] [list \
    ldo {VIN VOUT VSNS GND VREF EN VDDL} ldo_bias {VDDL EN OFF NB GND RT} \
    ldo_ota {VIN GND INP INN OUT A NB BOOST} ldo_comp {VIN GND A ZG G} \
    ldo_ss {VIN GND VREF FB NB ON RST RSTB G SREF SFB BOOST} ldo_zero {VIN G ZG GND} \
    ldo_div {VSNS VOUT FB GND} ldo_pass {VIN G ON VOUT} \
    ldo_por {VIN VDDL VREF NB OFF ON RT RST RSTB GND} ls {VIN VDDL EN OUT OUTB GND}]]

# device counts from the size table
set expected [dict create]
dict for {name d} [ldo::table] { dict incr expected [dict get $d kind] [dict get $d count] }
test xschem-counts "ldo.spice: devices of each kind as the size table counts them ([lsort -stride 2 $expected])" -body {
    set counts [dict create]
    foreach line [spicedevs $ldonet] {
        if {[regexp {sky130_fd_pr__(\S+)} $line -> kind]} { dict incr counts $kind }
    }
    lsort -stride 2 $counts
} -result [lsort -stride 2 $expected]

test xschem-kit-only "ldo.spice: inside the subcircuits kit devices and own cells only, no m= on own cells" -body {
    set net [subckts $ldonet]
    set bad {}
    dict for {cell body} $net {
        foreach line [lindex $body 1] {
            set model [lsearch -inline -regexp $line {^sky130_fd_pr__}]
            set own [expr {[lindex $line end] in $ldocells && ![string match *=* $line]}]
            if {$cell eq "" || ![string match -nocase x* $line] || ($model eq "" && !$own)} {
                lappend bad "$cell: $line"
            }
        }
    }
    set bad
} -result {}

test xschem-sizes "ldo.spice: W, L and nf of every kit device as the size table gives them" -body {
    set table [ldo::table]
    set bad {}
    foreach line [spicedevs $ldonet] {
        if {![regexp {sky130_fd_pr__} $line]} continue
        set name [string range [lindex $line 0] 1 end]
        if {![dict exists $table $name]} { regsub {_?[0-9]+$} $name {} name }
        if {![dict exists $table $name]} { lappend bad "not in the table: $line"; continue }
        foreach key {W L nf} {
            set want [dict get $table $name $key]
            if {$want eq "-"} continue
            if {![regexp "(?i) $key=(\\S+)" $line -> got] || $got != $want} { lappend bad "$key $want: $line" }
        }
    }
    set bad
} -result {}

test xschem-generated "the schematics and symbols are gen_ldo.tcl's output" -body {
    set dir [file join [tcltest::temporaryDirectory] gen_ldo]
    file delete -force $dir
    exec tclsh xschem/gen_ldo.tcl $dir
    set differ {}
    foreach cell $ldocells {
        foreach ext {sch sym} {
            if {[readtext [file join $dir $cell.$ext]] ne [readtext xschem/$cell.$ext]} { lappend differ $cell.$ext }
        }
    }
    set differ
} -result {}

# operating point against the reference topology: VIN 3.7 V, VREF 0.9 V,
# VDDL = EN = 1.8 V, VSNS on VOUT, 20 mA into 1 uF, tt 27 C
set opdir [file join [tcltest::temporaryDirectory] xschem_op]
file delete -force $opdir
file mkdir $opdir
file copy sizing/studies/spiceinit [file join $opdir .spiceinit]
source [file join $::root tools corners.tcl]
set models [join [corners::includes tt_27] \n]

proc opvoltages {which netlist} {
    set deck [file join $::opdir $which.sp]
    set f [open $deck w]
    puts $f "* operating point of ldo, $which\n$::models\n.include [file normalize $netlist]"
    puts $f "Xdut vin vout vout 0 vref vddl vddl ldo\nVIN vin 0 3.7\nVREF vref 0 0.9\nVDDL vddl 0 1.8"
    puts $f "ILOAD vout 0 0.02\nCOUT vout esr 1u\nRESR esr 0 0.03\n.control\nop\nprint all\n.endc\n.end"
    close $f
    catch {exec sh -c "cd $::opdir && ngspice -b $which.sp 2>&1"} out
    set v [dict create]
    foreach {all node value} [regexp -all -inline -line {^([^#\s]+) = (\S+)$} $out] {
        dict set v $node $value
    }
    return $v
}
set opref [opvoltages reference $refnet]
set opnet [opvoltages xschem $ldonet]

test xschem-op "ldo.spice: the nodes and node voltages of the reference topology, within 1 mV" -body {
    set worst 0.0
    set far {}
    dict for {node v} $opref {
        if {![dict exists $opnet $node]} continue
        set d [expr {abs([dict get $opnet $node] - $v)}]
        set worst [expr {max($worst, $d)}]
        if {$d > 1e-3} { lappend far "$node $v [dict get $opnet $node]" }
    }
    set refnodes [dict keys $opref]
    set netnodes [dict keys $opnet]
    list [expr {[llength $refnodes] > 20}] \
        [lmap node $refnodes { if {$node in $netnodes} continue; set node }] \
        [lmap node $netnodes { if {$node in $refnodes} continue; set node }] $far \
        [format "vout %.4f V, worst %.1e V over %d nodes" [dict get $opref vout] $worst [llength $refnodes]]
} -match glob -result {1 {} {} {} *}

# bench deck
test xschem-bench-deck "bench/vout.sp: cace placeholders become parameters, the DUT by name, no models, only the defaults of vddl and iload" -body {
    set text [readtext build/bench/vout.sp]
    list [string match "\\* *" $text] [string first CACE $text] \
        [regexp {\{vdd\}} $text] [regexp {\{vddl\}} $text] [regexp {\{iload\}} $text] \
        [regexp -line -inline {^Xdut .*$} $text] \
        [regexp -line -inline -nocase {^\.(include|lib)\M.*$} $text] \
        [regexp -all -line -inline -nocase {^\.param\M.*$} $text]
} -result {1 -1 1 1 1 {{Xdut VIN VOUT VOUT 0 VREF VDDL VDDL ldo}} {} {{.param vddl=1.8 iload=0.02}}}

test xschem-bench-run "bench/vout.sp at vdd 3.7 V, vddl 1.8 V, 20 mA prints vout_v, the op's vout within 1 mV" -body {
    set deck [file join $opdir bench_vout.sp]
    set f [open $deck w]
    puts $f "* bench vout with parameters\n$models\n.param vdd=3.7 vddl=1.8 iload=0.02"
    puts $f [join [lrange [split [readtext build/bench/vout.sp] \n] 1 end] \n]
    close $f
    catch {exec sh -c "cd $opdir && ngspice -b bench_vout.sp 2>&1"} out
    if {![regexp -line {^vout_v = (\S+)$} $out -> vout]} { return "no vout_v: $out" }
    list [expr {abs($vout - [dict get $opnet vout]) <= 1e-3}] $vout
} -match glob -result {1 *}

# the rules run in a copy of xschem/, so the project's build is left alone
proc xschemrule {name remove args} {
    set dir [file join [tcltest::temporaryDirectory] xschem_rule_$name]
    file delete -force $dir
    file mkdir [file join $dir build]
    file copy xschem [file join $dir xschem]
    # the generator's stamp is newer than gen_ldo.tcl, so a removed
    # schematic is not written again and the netlist rule meets it missing
    close [open [file join $dir build gen_ldo.stamp] w]
    file mtime [file join $dir build gen_ldo.stamp] [expr {[clock seconds] + 60}]
    foreach path $remove { file delete [file join $dir $path] }
    lassign [runcmd env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
                 make --no-print-directory -C $dir -f xschem/Makefile.inc {*}$args] status out
    set made {}
    foreach path {build/netlist/ldo.spice build/netlist/ls.spice build/bench/vout.sp} {
        if {[file exists [file join $dir $path]]} { lappend made $path }
    }
    set why [lsearch -all -inline -regexp [split $out \n] {No rule to make|^xschem: }]
    return [list [expr {$status != 0}] $made $why]
}

test xschem-rule-copy "the rules build the netlists and the bench in a full copy" -body {
    xschemrule copy {} build/netlist/ldo.spice build/netlist/ls.spice build/bench/vout.sp
} -result {0 {build/netlist/ldo.spice build/netlist/ls.spice build/bench/vout.sp} {}}

test xschem-rule-no-ls "a missing ls.sch stops the shifter's netlist rule" -body {
    xschemrule no_ls xschem/ls.sch build/netlist/ls.spice
} -match glob -result {1 {} {*No rule to make target 'xschem/ls.sch'*}}

test xschem-rule-no-schematic "a missing ldo_ota.sch stops the netlist rule" -body {
    xschemrule no_schematic xschem/ldo_ota.sch build/netlist/ldo.spice
} -match glob -result {1 {} {*No rule to make target 'xschem/ldo_ota.sch'*}}

test xschem-rule-unlisted "a missing schematic of a cell not in LDO_CELLS stops the rule, xschem's empty subcircuit" -body {
    xschemrule unlisted xschem/ldo_ota.sch build/netlist/ldo.spice "LDO_CELLS=ldo ldo_bias ldo_zero ldo_div ls"
} -match glob -result {1 {} {*subcircuit ldo_ota is empty*}}

test xschem-rule-no-bench "a bench without its schematic has no rule" -body {
    xschemrule no_bench xschem/tb/tb_vout.sch build/bench/vout.sp
} -match glob -result {1 {} {*No rule to make target 'build/bench/vout.sp'*}}
