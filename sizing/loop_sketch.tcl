namespace eval sketch {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable loads {0 1e-4 1e-3 0.02}
    variable usage {usage: tclsh sizing/loop_sketch.tcl op NETLIST ?-corner C? ?-vin V? ?-vddl V? ?-loads LIST? ?-dir DIR?
       tclsh sizing/loop_sketch.tcl loop PARAMS ?-dir DIR? ?-set {NAME VALUE ...}? ?-add {NAME VALUE ...}?
op writes the sketch's element values at each load (PARAMS); loop prints its
phase margin, gain margin, unity-gain frequency, poles and zeros, with -set
replacing and -add adding to an element's value. Exit 0 when it ran, 2 when
it cannot run.}

    # element values of the sketch; units are siemens, ohms and farads
    variable elements {
        gm1   "pair, each side"
        ra1   "mirror diode node"
        ca1   "mirror diode node"
        gm4   "mirror output"
        ra    "node a"
        ca    "node a to ground"
        cm2   "M2 drain to gate (sfb)"
        gm6   "second stage"
        cm6   "M6 gate to drain"
        rg    "pass gate node"
        cg    "pass gate node to ground"
        gmp   "pass device"
        cmp   "pass gate to drain"
        rout  "pass device output"
        cpar  "VOUT to ground, pass drain"
        rz    "zero resistor"
        gz    "the MOS beside it, MZ"
        crz   "zero resistor to ground, spread along it"
        cc    "Miller capacitor"
        cbp   "MiM bottom plate, Rz's node to ground"
        beta  "divider ratio"
        rsf   "soft start, divider tap to sfb"
        csf   "across RSF"
        rss   "soft start, VREF to sref"
        css   "sref to ground"
        cg2   "M2 gate (sfb) to ground and to its drain"
        cg1   "M1 gate (sref) to ground and to its drain"
        cpair "sfb to sref, through the pair's common source"
        rdiv  "divider, VOUT to ground"
        rl    "minimum load, VOUT to ground"
        cout  "output capacitor"
        esr   "its series resistance"
    }

    proc fail {msg} { return -code error -errorcode SKETCH "loop_sketch: $msg" }

    proc number {text} {
        expr {[string is double -strict $text] && $text == $text && abs($text) < 1e300}
    }

    proc ngspice {dir deck text} {
        if {[catch {ldo_op::run $dir $deck $text} out]} { fail [string map {"ldo_op: " ""} $out] }
        return $out
    }

    # operating point of the transistor netlist, one load
    # the test structures beside the regulator give one segment of each
    # resistor and one unit of each MiM at the same corner, because the
    # sketch counts segments and units from the size table.
    variable devices {
        m1 xdut.xota.xm1 nfet_g5v0d10v5
        m2 xdut.xota.xm2 nfet_g5v0d10v5
        m3 xdut.xota.xm3 pfet_g5v0d10v5
        m4 xdut.xota.xm4 pfet_g5v0d10v5
        mc1 xdut.xota.xmc1 nfet_g5v0d10v5
        mc2 xdut.xota.xmc2 nfet_g5v0d10v5
        mz xdut.xcomp.xmz pfet_g5v0d10v5
        m6 xdut.xota.xm6 pfet_g5v0d10v5
        m7 xdut.xota.xm7 nfet_g5v0d10v5
        mp xdut.xpass.xmp pfet_g5v0d10v5
    }
    variable quantities {gm gds cgg cgs cgd cdd capbd cgdo cgso id}

    proc opdeck {netlist corner vin vddl iload segments} {
        variable devices
        variable quantities
        lassign $segments rzl divl rll ccw ccl ssl csw csl
        set lines [list "* loop sketch: operating point at $corner, VIN $vin V, $iload A"]
        lappend lines {*}[ldo_op::includes $corner]
        lappend lines ".include [file normalize $netlist]" \
            "VIN vin 0 $vin" "VREF vref 0 0.9" "VDDL vddl 0 $vddl" \
            "Xdut vin vout vout 0 vref vddl vddl ldo" "ILOAD vout 0 $iload" \
            "Vrz rzt 0 1" "XRZ rzt 0 0 sky130_fd_pr__res_high_po_0p35 L=$rzl mult=1" \
            "Vdv dvt 0 1" "XDV dvt 0 0 sky130_fd_pr__res_high_po_0p35 L=$divl mult=1" \
            "Vrl rlt 0 1" "XRL rlt 0 0 sky130_fd_pr__res_high_po_0p35 L=$rll mult=1" \
            "Vss sst 0 1" "XSS sst 0 0 sky130_fd_pr__res_high_po_0p35 L=$ssl mult=1" \
            "Vcc cct 0 dc 0 ac 1" "XCC cct 0 sky130_fd_pr__cap_mim_m3_1 W=$ccw L=$ccl MF=1" \
            "Vcs cst 0 dc 0 ac 1" "XCS cst 0 sky130_fd_pr__cap_mim_m3_1 W=$csw L=$csl MF=1" \
            "Vrc rct 0 dc 0 ac 1" "XRC rct rct 0 sky130_fd_pr__res_high_po_0p35 L=$rzl mult=1" \
            ".control" "op"
        foreach {key path kind} $devices {
            set m "@m.$path.msky130_fd_pr__$kind"
            set words {}
            foreach q $quantities { lappend words "\$&${m}\[$q\]" }
            lappend lines "echo \"dev $key [join $words]\""
        }
        lappend lines "echo \"seg rz \$&i(vrz)\"" "echo \"seg div \$&i(vdv)\"" "echo \"seg rl \$&i(vrl)\"" \
            "echo \"seg ss \$&i(vss)\"" \
            "ac lin 1 1meg 1meg" "let ccunit = abs(imag(i(vcc))) / (2 * pi * 1e6)" \
            "let csunit = abs(imag(i(vcs))) / (2 * pi * 1e6)" \
            "let rzunit = abs(imag(i(vrc))) / (2 * pi * 1e6)" \
            "echo \"unit cc \$&ccunit\"" "echo \"unit cs \$&csunit\"" "echo \"unit crz \$&rzunit\"" ".endc" ".end"
        return [join $lines \n]
    }

    proc get {dev key name} { expr {abs([dict get $dev $key $name])} }

    proc rows {table} {
        foreach name {RZ CC R1 R2 RL RSS RSF CSS CSF} {
            if {![dict exists $table $name]} { fail "size table has no $name row" }
        }
    }

    # sketch element values from one operating point
    proc elements {log table} {
        variable quantities
        rows $table
        set dev [dict create]
        foreach line [split $log \n] {
            if {[regexp {^dev (\S+) (.*)$} $line -> key rest]} {
                if {[llength $rest] != [llength $quantities]} { fail "garbled device line: $line" }
                foreach q $quantities v $rest {
                    if {![number $v]} { fail "$key $q: '$v' is not a number" }
                    dict set dev $key $q $v
                }
            } elseif {[regexp {^seg (\S+) (\S+)$} $line -> key v] && [number $v] && $v != 0} {
                dict set dev seg $key [expr {1.0 / abs($v)}]
            } elseif {[regexp {^unit (cc|cs|crz) (\S+)$} $line -> key v] && [number $v]} {
                dict set dev unit $key $v
            }
        }
        foreach key {m1 m2 m3 m4 mc1 mc2 mz m6 m7 mp} {
            if {![dict exists $dev $key]} { fail "no operating point of $key" }
        }
        foreach {kind key} {seg rz seg div seg rl seg ss unit cc unit cs unit crz} {
            if {![dict exists $dev $kind $key]} { fail "no resistor segment or MiM unit value ($kind $key)" }
        }

        # intrinsic charges as the model gives them at this point; the
        # overlap capacitances (cgdo, cgso) are not among them and are added
        set e [dict create]
        dict set e gm1 [get $dev m2 gm]
        dict set e ra1 [expr {1.0 / ([get $dev m3 gm] + [get $dev m3 gds])}]
        dict set e ca1 [expr {[get $dev mc1 capbd] + [get $dev mc1 cdd] + [get $dev mc1 cgdo]
                               + [get $dev m3 cgg] + [get $dev m3 cgso] + [get $dev m3 capbd] + [get $dev m3 cdd]
                               + [get $dev m4 cgg] + [get $dev m4 cgso] + [get $dev m4 cgdo]}]
        dict set e gm4 [get $dev m4 gm]

        # node a: the cascode MC2 and M4 drains, M6 gate, one end of MZ; the
        # cascode hides the pair's drain and its overlap to the divider tap
        set cascoded [expr {[get $dev m2 gds] * [get $dev mc2 gds] / [get $dev mc2 gm]}]
        dict set e ra [expr {1.0 / ($cascoded + [get $dev m4 gds])}]
        dict set e ca [expr {[get $dev mc2 capbd] + [get $dev mc2 cdd] + [get $dev mc2 cgdo]
                              + [get $dev m4 capbd] + [get $dev m4 cdd] + [get $dev m4 cgdo]
                              + [get $dev m6 cgg] - [get $dev m6 cgd] + [get $dev m6 cgso]
                              + ([get $dev mz cgg] + [get $dev mz capbd]) / 2}]
        dict set e cm2 0
        dict set e gz [get $dev mz gds]
        dict set e gm6 [get $dev m6 gm]
        dict set e cm6 [expr {[get $dev m6 cgd] + [get $dev m6 cgdo]}]

        # pass gate: M6 and M7 drains, MP gate
        dict set e rg [expr {1.0 / ([get $dev m6 gds] + [get $dev m7 gds])}]
        dict set e cg [expr {[get $dev m6 capbd] + [get $dev m6 cdd] + [get $dev m7 capbd] + [get $dev m7 cdd]
                              + [get $dev m7 cgdo] + [get $dev mp cgg] - [get $dev mp cgd] + [get $dev mp cgso]}]
        dict set e gmp [get $dev mp gm]
        dict set e cmp [expr {[get $dev mp cgd] + [get $dev mp cgdo]}]
        dict set e rout [expr {1.0 / [get $dev mp gds]}]
        dict set e cpar [expr {[get $dev mp capbd] + [get $dev mp cdd]}]

        # passives from the size table
        dict set e rz [expr {[dict get $table RZ count] * [dict get $dev seg rz]}]
        dict set e cc [expr {[dict get $table CC count] * [dict get $dev unit cc]}]
        dict set e crz [expr {[dict get $table RZ count] * [dict get $dev unit crz]}]
        dict set e cbp 0
        set r1 [expr {[dict get $table R1 count] * [dict get $dev seg div]}]
        set r2 [expr {[dict get $table R2 count] * [dict get $dev seg div]}]
        dict set e beta [expr {$r1 / ($r1 + $r2)}]
        foreach name {RSS RSF} {
            dict set e [string tolower $name] [expr {[dict get $table $name count] * [dict get $dev seg ss]}]
        }
        foreach name {CSS CSF} {
            dict set e [string tolower $name] [expr {[dict get $table $name count] * [dict get $dev unit cs]}]
        }

        # pair gates; the common source follows the mean of both gates, so
        # each gate's cgs and cgso reach the other gate halved. The drain sits
        # on the cascode's source, an AC ground, so cgd and cgdo go to ground:
        # behind RSF's 1.1 MOhm they cost about half a degree.
        dict set e cg1 [expr {[get $dev m1 cgg] - [get $dev m1 cgs] + [get $dev m1 cgdo]}]
        dict set e cg2 [expr {[get $dev m2 cgg] - [get $dev m2 cgs] + [get $dev m2 cgdo]}]
        dict set e cpair [expr {([get $dev m1 cgs] + [get $dev m1 cgso] + [get $dev m2 cgs] + [get $dev m2 cgso]) / 4}]
        set rl [expr {[dict get $table RL count] * [dict get $dev seg rl]}]
        dict set e rdiv [expr {$r1 + $r2}]
        dict set e rl $rl
        dict set e cout 1e-6
        dict set e esr 0.03
        return $e
    }

    proc table {} {
        variable root
        if {![llength [info commands ::ldo::table]]} {
            uplevel #0 [list source [file join $root xschem gen_ldo.tcl]]
        }
        return [::ldo::table]
    }

    proc op {netlist corner vin vddl loads dir} {
        if {![file readable $netlist]} { fail "netlist $netlist: cannot be read" }
        set table [table]
        rows $table
        foreach {one other} {R1 R2 RSS RSF} {
            if {[dict get $table $one L] != [dict get $table $other L]} { fail "$one and $other segments differ in length" }
        }
        foreach {one other} {CSS CSF} {
            if {[dict get $table $one W] != [dict get $table $other W] || [dict get $table $one L] != [dict get $table $other L]} {
                fail "$one and $other units differ in size"
            }
        }
        set segments {}
        foreach {name key} {RZ L R1 L RL L CC W CC L RSS L CSS W CSS L} { lappend segments [dict get $table $name $key] }
        corners::rundir $dir
        set out {}
        foreach iload $loads {
            set name op_[string map {. p - m} $iload]
            set log [ngspice $dir $name [opdeck $netlist $corner $vin $vddl $iload $segments]]
            lappend out [list $corner $vin $vddl $iload [elements $log $table]]
        }
        return $out
    }

    # rz as four sections, its capacitance to ground spread along them
    proc ladder {rz crz} {
        set nodes {a z1 z2 z3 c}
        set lines {}
        for {set i 0} {$i < 4} {incr i} {
            lassign [lrange $nodes $i [expr {$i + 1}]] from to
            lappend lines "Rz$i $from $to [expr {$rz / 4.0}]"
            set share [expr {$i == 0 ? 1 / 8.0 : 1 / 4.0}]
            lappend lines "Crz$i $from 0 [expr {max($crz * $share, 1e-18)}]"
        }
        lappend lines "Crz4 c 0 [expr {max($crz / 8.0, 1e-18)}]"
        return $lines
    }

    # the sketch of one load
    # the loop is broken at VSNS: the test source drives the divider ratio
    # through the soft start into the pair, and a resistor of the divider's
    # value loads VOUT. VREF is an AC ground at the far end of RSS.
    proc sketchdeck {e} {
        dict with e {}
        set lines [list "* loop sketch" \
            "Vt t 0 dc 0 ac 1" "R2 t fb [expr {$rdiv * (1 - $beta)}]" "R1 fb 0 [expr {$rdiv * $beta}]" \
            "Rsf fb sfb $rsf" "Csf sfb fb $csf" "Cg2 sfb 0 $cg2" \
            "Rss sref 0 $rss" "Css sref 0 $css" "Cg1 sref 0 $cg1" "Cpair sfb sref $cpair" \
            "G1 a1 0 sfb sref [expr {-$gm1 / 2}]" "Ra1 a1 0 $ra1" "Ca1 a1 0 $ca1" \
            "G2 a 0 sfb sref [expr {$gm1 / 2}]" "Cm2 sfb a $cm2" "G4 a 0 a1 0 $gm4" "Ra a 0 $ra" "Ca a 0 $ca" \
            "G6 g 0 a 0 $gm6" "Cm6 a g $cm6" "Rg g 0 $rg" "Cg g 0 $cg" \
            {*}[ladder $rz $crz] "Cc g c $cc" "Cbp c 0 [expr {max($cbp, 1e-18)}]" \
            "Gp out 0 g 0 $gmp" "Cmp g out $cmp" "Rout out 0 $rout" "Cpar out 0 $cpar" \
            "Rdiv out 0 $rdiv" "Rl out 0 $rl" "Rzm a c [expr {1.0 / max($gz, 1e-15)}]" "Cout out esr $cout" "Resr esr 0 $esr" \
            ".control" "ac dec 40 0.01 1e9" \
            "let loop = -v(out) / v(t)" \
            "let mag = db(loop)" "let phase = 180 / pi * cph(loop)" \
            "wrdata loop.txt mag phase" \
            "pz t 0 out 0 vol pz" "print all" ".endc" ".end"]
        return [join $lines \n]
    }

    # every unity-gain and -180 degree crossing of a table of frequency, dB and degrees
    proc margins {rows} {
        if {[llength $rows] < 2} { fail "no loop gain table" }
        lassign [lindex $rows 0] f0 m0 p0
        set out [dict create dcgain $m0 dcphase $p0 unity 0 turns 0]
        set pm ""
        set gm ""
        for {set i 1} {$i < [llength $rows]} {incr i} {
            lassign [lindex $rows [expr {$i - 1}]] fa ma pa
            lassign [lindex $rows $i] fb mb pb
            if {($ma >= 0) != ($mb >= 0)} {
                set x [expr {double($ma) / ($ma - $mb)}]
                set p [expr {180 + $pa + $x * ($pb - $pa)}]
                dict incr out unity
                if {$pm eq "" || $p < $pm} {
                    set pm $p
                    dict set out ugf [expr {exp(log($fa) + $x * (log($fb) - log($fa)))}]
                }
            }
            set u [expr {floor(($pa + 180) / 360.0)}]
            set w [expr {floor(($pb + 180) / 360.0)}]
            if {$u != $w} {
                set edge [expr {360 * max($u, $w) - 180}]
                set x [expr {double($pa - $edge) / ($pa - $pb)}]
                set g [expr {-($ma + $x * ($mb - $ma))}]
                dict incr out turns
                if {$gm eq "" || $g < $gm} {
                    set gm $g
                    dict set out fgm [expr {exp(log($fa) + $x * (log($fb) - log($fa)))}]
                }
            }
        }
        if {$m0 > 0 && abs($p0) <= 90 && $pm ne ""} { dict set out pm $pm }
        if {$gm ne ""} { dict set out gm $gm }
        return $out
    }

    proc loop {e dir {tag sketch}} {
        variable elements
        foreach {name about} $elements {
            if {![dict exists $e $name]} { fail "no value of $name ($about)" }
            if {![number [dict get $e $name]]} { fail "$name: '[dict get $e $name]' is not a number" }
        }
        corners::rundir $dir
        file delete [file join $dir loop.txt]
        set log [ngspice $dir $tag [sketchdeck $e]]
        file rename -force [file join $dir loop.txt] [file join $dir $tag.txt]
        set f [open [file join $dir $tag.txt]]
        set rows {}
        foreach line [split [read $f] \n] {
            if {[string trim $line] eq ""} continue
            if {[llength $line] != 4 || ![number [lindex $line 0]]} { fail "garbled loop table line: $line" }
            lappend rows [list [lindex $line 0] [lindex $line 1] [lindex $line 3]]
        }
        close $f
        set out [margins $rows]
        set poles {}
        set zeros {}
        foreach line [split $log \n] {
            if {[regexp {^\s*(pole|zero)\((\d+)\)\s*=\s*(\S+),\s*(\S+)} $line -> kind n re im]} {
                set hz [expr {hypot($re, $im) / (2 * acos(-1))}]
                set entry [format "%.3g%s" $hz [expr {abs($im) > 1e-6 * abs($re) ? " (complex)" : ""}]]
                if {$kind eq "pole"} { lappend poles $entry } else { lappend zeros $entry }
            }
        }
        dict set out poles $poles
        dict set out zeros $zeros
        return $out
    }

    proc report {tag out} {
        set parts [list $tag]
        foreach {key label format} {pm pm_deg %.1f ugf ugf_hz %.3g gm gm_db %.1f fgm f180_hz %.3g unity unity_crossings %d} {
            if {[dict exists $out $key]} { lappend parts "$label [format $format [dict get $out $key]]" }
        }
        puts [join $parts ", "]
        puts "  poles (Hz): [join [lsort -real -index 0 [dict get $out poles]] {, }]"
        puts "  zeros (Hz): [join [lsort -real -index 0 [dict get $out zeros]] {, }]"
    }

    proc readparams {path} {
        if {![file readable $path]} { fail "parameters file $path: cannot be read" }
        set f [open $path]
        set out {}
        set n 0
        foreach line [split [read $f] \n] {
            incr n
            if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
            if {[catch {llength $line} count] || $count != 5 || [catch {dict size [lindex $line 4]}]} {
                fail "$path:$n: not 'corner vin vddl iload {elements}': $line"
            }
            lappend out $line
        }
        if {![llength $out]} { fail "parameters file $path: no load" }
        return $out
    }

    proc main {argv} {
        variable usage
        variable loads
        set args [lassign $argv mode target]
        if {$mode ni {op loop} || $target eq "" || [llength $args] % 2} { fail $usage }
        set corner tt_27
        set vin 3.7
        set vddl 1.8
        set dir build/sketch
        set changes {}
        set additions {}
        foreach {key value} $args {
            switch -- $key {
                -corner { set corner $value }
                -vin - -vddl {
                    if {![number $value]} { fail "$key '$value' is not a number" }
                    set [string range $key 1 end] $value
                }
                -loads {
                    foreach v $value { if {![number $v]} { fail "-loads: '$v' is not a number" } }
                    set loads $value
                }
                -dir { set dir $value }
                -set - -add {
                    if {[catch {dict size $value}]} { fail "$key wants name and value pairs" }
                    foreach {name v} $value { if {![number $v]} { fail "$key: $name '$v' is not a number" } }
                    if {$key eq "-set"} { set changes $value } else { set additions $value }
                }
                default { fail "unknown option '$key'\n$usage" }
            }
        }
        switch -- $mode {
            op {
                set rows [op $target $corner $vin $vddl $loads $dir]
                foreach row $rows { puts $row }
            }
            loop {
                set i 0
                foreach row [readparams $target] {
                    lassign $row corner vin vddl iload e
                    foreach {name value} $changes {
                        if {![dict exists $e $name]} { fail "-set: no element '$name'" }
                        dict set e $name $value
                    }
                    foreach {name value} $additions {
                        if {![dict exists $e $name]} { fail "-add: no element '$name'" }
                        dict set e $name [expr {[dict get $e $name] + $value}]
                    }
                    report [format "%s, VIN %s V, VDDL %s V, %g A" $corner $vin $vddl $iload] \
                        [loop $e $dir sketch[incr i]]
                }
            }
        }
        return 0
    }
}

source [file join $sketch::root tools ldo_op.tcl]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sketch::main $argv} status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
