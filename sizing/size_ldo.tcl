source [file join [file dirname [file dirname [file normalize [info script]]]] tools corners.tcl]

namespace eval size {
    variable kinds {nfet_g5v0d10v5 pfet_g5v0d10v5 nfet_01v8 pfet_01v8}
    variable names {vth kp lambda cgate n}
    variable temps {tt_27 27 ss_m40 -40 sf_m40 -40 fs_m40 -40}
    variable required {vref vout iload_max vin_min vin_op vdo idiv gbw sr cl iref
                       vweak vov l_pair l_load l_tail l_stage2 l_pass}
    variable usage "usage: tclsh sizing/size_ldo.tcl PARAMS TARGETS ?OUTDIR?;\
        sizes the regulator on the kit parameters PARAMS for the targets TARGETS\
        and writes sized.txt, sized.sp and table.md into OUTDIR (default build/sizing)"

    # constant-current threshold: |ID| = icc W/L at VGS = Vth
    variable icc 1e-7
    variable rsheet 325.0
    # the models' bins end at 100 um a finger
    variable fingermax 50.0
    variable nkind nfet_g5v0d10v5
    variable pkind pfet_g5v0d10v5

    proc fail {msg} { return -code error -errorcode SIZE "size_ldo: $msg" }

    proc number {text} {
        expr {[string is double -strict $text] && $text == $text}
    }

    proc ut {corner} {
        variable temps
        expr {8.617333e-5 * ([dict get $temps $corner] + 273.15)}
    }

    # numbered lines of fields, comments and blank lines left out
    proc records {path what fields} {
        if {![file readable $path]} { fail "$what file $path: cannot be read" }
        set f [open $path]
        set lines [split [read $f] \n]
        close $f
        set out {}
        set n 0
        foreach line $lines {
            incr n
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {[catch {llength $line} count] || $count != [llength $fields]} {
                fail "$path:$n: not '[join $fields]': $line"
            }
            lappend out $n $line
        }
        return $out
    }

    # parameters file: kind corner name:L value unit
    proc readparams {path} {
        variable kinds
        variable names
        variable temps
        set params [dict create]
        set first [dict create]
        foreach {n line} [records $path parameters {kind corner name value unit}] {
            lassign $line kind corner key value unit
            if {$kind ni $kinds} { fail "$path:$n: unknown kind '$kind' (known: [join $kinds {, }])" }
            if {![dict exists $temps $corner]} { fail "$path:$n: unknown corner '$corner'" }
            if {![regexp {^([a-z]+):([0-9.]+)$} $key -> name l] || $name ni $names || ![number $l]} {
                fail "$path:$n: '$key' is not one of [join $names {, }] with :L"
            }
            if {![number $value]} { fail "$path:$n: $key of $kind = '$value' is not a number" }
            set slot [list $kind $corner $name [expr {double($l)}]]
            if {[dict exists $first $slot]} {
                fail "$path:$n: $key of $kind at $corner is given again (first on line [dict get $first $slot])"
            }
            dict set first $slot $n
            dict set params $slot $value
        }
        if {![dict size $params]} { fail "parameters file $path: no parameter line" }
        return $params
    }

    proc param {params kind corner name l} {
        set slot [list $kind $corner $name [expr {double($l)}]]
        if {![dict exists $params $slot]} { fail "no $name of $kind at L = $l um at $corner in the parameters" }
        return [dict get $params $slot]
    }

    # targets file: name value unit
    proc readtargets {path} {
        variable required
        set targets [dict create]
        set first [dict create]
        foreach {n line} [records $path targets {name value unit}] {
            lassign $line name value unit
            if {[dict exists $first $name]} {
                fail "$path:$n: target $name is given again (first on line [dict get $first $name])"
            }
            dict set first $name $n
            if {$name eq "cl" && $value eq "pass"} {
                dict set targets cl pass
                continue
            }
            if {![number $value]} { fail "$path:$n: target $name = '$value' is not a number" }
            if {$value <= 0} { fail "$path:$n: target $name = $value is not above zero" }
            dict set targets $name $value
        }
        foreach name $required {
            if {![dict exists $targets $name]} { fail "targets file $path: no target $name" }
        }
        return $targets
    }

    # the steps that need no process: eqs. 1, 3, 4, 5 and 12
    proc free {targets load} {
        dict with targets {}
        set cl $load
        set cc [expr {2.2 / 10 * $cl}]
        return [dict create \
            r1 [expr {$vref / $idiv}] \
            r2 [expr {($vout - $vref) / $idiv}] \
            cc $cc \
            gm1 [expr {2 * acos(-1) * $gbw * $cc}] \
            id1 [expr {$sr / 2 * $cc}] \
            id6 [expr {$sr * ($cc + $cl)}]]
    }

    # weak inversion: ID = icc W/L exp((VGS - Vth) / (n Ut))
    proc weak_wl {params kind corner l id vgsvth} {
        variable icc
        set n [param $params $kind $corner n $l]
        expr {$id / ($icc * exp($vgsvth / ($n * [ut $corner])))}
    }
    proc weak_vgs {params kind corner l id wl} {
        variable icc
        set vth [param $params $kind $corner vth $l]
        set n [param $params $kind $corner n $l]
        expr {$vth + $n * [ut $corner] * log($id / ($icc * $wl))}
    }

    # strong inversion: k' was fitted at |VDS| = 1 V, so lambda moves it
    proc kp_at_vds {params kind corner l vds} {
        set kp [param $params $kind $corner kp $l]
        set lambda [param $params $kind $corner lambda $l]
        expr {$kp * (1 + $lambda * $vds) / (1 + $lambda)}
    }
    proc strong_vov {params kind corner l id wl vds} {
        expr {sqrt(2 * $id / ([kp_at_vds $params $kind $corner $l $vds] * $wl))}
    }

    # pass device at |VDS| = vds: triode below the overdrive, else saturation
    proc pass_wl {params corner l id vsg vds} {
        variable pkind
        set vth [param $params $pkind $corner vth $l]
        set vov [expr {$vsg - $vth}]
        if {$vov <= 0} {
            fail [format "pass device: VSG %.4f V is not above |Vth| %.4f V at %s" $vsg $vth $corner]
        }
        set k [kp_at_vds $params $pkind $corner $l 0]
        if {$vds < $vov} {
            return [list [expr {$id / ($k * ($vov * $vds - $vds * $vds / 2))}] triode]
        }
        return [list [expr {2 * $id / ([kp_at_vds $params $pkind $corner $l $vds] * $vov * $vov)}] saturation]
    }
    proc pass_vsg {params corner l id wl vds} {
        variable pkind
        set vth [param $params $pkind $corner vth $l]
        set k [kp_at_vds $params $pkind $corner $l 0]
        # triode: id = k wl (vov vds - vds^2 / 2)
        set vov [expr {$id / ($k * $wl * $vds) + $vds / 2}]
        if {$vov <= $vds} {
            set vov [strong_vov $params $pkind $corner $l $id $wl $vds]
        }
        expr {$vth + $vov}
    }

    # the sink M7 holds the pass gate 4 Ut above ground
    proc pass_size {params targets} {
        dict with targets {}
        set ipass [expr {$iload_max + $idiv}]
        set best 0
        foreach corner {tt_27 ss_m40 sf_m40 fs_m40} {
            set vsg [expr {$vin_min - 4 * [ut $corner]}]
            lassign [pass_wl $params $corner $l_pass $ipass $vsg $vdo] wl region
            if {$wl > $best} {
                set best $wl
                set out [list $wl $corner $region]
            }
        }
        return $out
    }

    # pair: the wider of the common-mode limit at fs_m40 and VGS = Vth - vweak
    proc pair_wl {params targets id} {
        variable nkind
        dict with targets {}
        set vgsmax [expr {$vref - 4 * [ut fs_m40]}]
        set cmr [weak_wl $params $nkind fs_m40 $l_pair $id [expr {$vgsmax - [param $params $nkind fs_m40 vth $l_pair]}]]
        set weak [weak_wl $params $nkind tt_27 $l_pair $id [expr {-$vweak}]]
        if {$cmr >= $weak} {
            return [list $cmr cmr [format "VGS at most %.3f V at fs_m40 (CMR)" $vgsmax]]
        }
        return [list $weak weak "VGS = Vth - $vweak V at tt_27"]
    }

    # a branch from VIN to GND must fit in vin
    proc headroom {vin corner branch parts} {
        set sum 0.0
        set text {}
        foreach {label v} $parts {
            set sum [expr {$sum + $v}]
            lappend text [format "%s %.3f V" $label $v]
        }
        if {$sum > $vin + 1e-9} {
            fail [format "branch %s needs %.3f V at VIN = %g V at %s (%s)" \
                      $branch $sum $vin $corner [join $text { + }]]
        }
        return $sum
    }

    proc round_up {x} { expr {ceil($x * 100 - 1e-6) / 100.0} }

    # the chain of the reference design, section 3
    proc chain {params targets} {
        variable fingermax
        variable nkind
        variable pkind
        variable rsheet
        dict with targets {}
        set steps {}
        set devices [dict create]
        set ut27 [ut tt_27]

        # pass device, eq. 2, at the dropout point at the weakest corner
        set ipass [expr {$iload_max + $idiv}]
        lassign [pass_size $params $targets] wlpass weakest passregion
        lappend steps "pass device (eq. 2, $passregion at VSD = $vdo V): W/L [format %.0f $wlpass] at $weakest, the weakest corner"

        # load of the amplifier: the pass gate
        if {$cl eq "pass"} {
            set cgate [param $params $pkind tt_27 cgate $l_pass]
            set cl [expr {$cgate * 1e-15 * $wlpass * $l_pass * $l_pass}]
            lappend steps [format "CL: the pass gate, %.2f pF" [expr {$cl * 1e12}]]
        }
        set early [free $targets $cl]
        dict with early {}
        lappend steps [format "R1 = %.0f kohm, R2 = %.0f kohm (eq. 1): %.0f and %.0f squares" \
                           [expr {$r1 / 1e3}] [expr {$r2 / 1e3}] [expr {$r1 / $rsheet}] [expr {$r2 / $rsheet}]]
        lappend steps [format "Cc = %.3f pF (eq. 3), gm1 = %.4g S (eq. 4), I_D1 = %.4g A (eq. 5), I_D6 = %.4g A (eq. 12)" \
                           [expr {$cc * 1e12}] $gm1 $id1 $id6]

        # pair: weak inversion, forced by the input common mode
        set n1 [param $params $nkind tt_27 n $l_pair]
        set idpair $id1
        if {$gm1 > $id1 / ($n1 * $ut27)} {
            set idpair [expr {$gm1 * $n1 * $ut27}]
            lappend steps [format "M1, M2: weak inversion gives at most I/(n Ut); I_D1 raised from %.4g to %.4g A for gm1" $id1 $idpair]
        }
        lassign [pair_wl $params $targets $idpair] wl1 pairrule pairtext
        lappend steps [format "M1, M2 (eqs. 6, 8, 9): W/L %.0f from %s, weak inversion, gm = I/(n Ut)" $wl1 $pairtext]

        # tail and sinks: weak inversion at VGS = Vth - vweak
        set id5 [expr {2 * $idpair}]
        set wl5 [weak_wl $params $nkind tt_27 $l_tail $id5 [expr {-$vweak}]]
        set wl8 [expr {$wl5 * $iref / $id5}]
        set wl7 [expr {$wl5 * $id6 / $id5}]
        lappend steps [format "M5 (eq. 7), M8 (eq. 15), M7 (eq. 13): weak inversion at VGS = Vth - %g V" $vweak]

        # mirror load and second stage: strong inversion at vov
        set vthload [param $params $pkind tt_27 vth $l_load]
        set k3 [kp_at_vds $params $pkind tt_27 $l_load [expr {$vthload + $vov}]]
        set wl3 [expr {2 * $idpair / ($k3 * $vov * $vov)}]
        set wl6 [expr {$wl3 * $id6 / $idpair}]
        lappend steps [format "M3, M4 (eqs. 10, 11): VSG - |Vth| = %g V; M6 (eq. 14) at the same VSG" $vov]

        # operating point at vin_op, full load, tt 27 C
        set vthpass [param $params $pkind tt_27 vth $l_pass]
        set vsgpass [expr {$vthpass + [strong_vov $params $pkind tt_27 $l_pass $ipass $wlpass [expr {$vin_op - $vout}]]}]
        set vgate [expr {$vin_op - $vsgpass}]
        set vov6 [strong_vov $params $pkind tt_27 $l_stage2 $id6 $wl6 [expr {$vin_op - $vgate}]]
        set vov3 [strong_vov $params $pkind tt_27 $l_load $idpair $wl3 [expr {$vthload + $vov}]]
        set vovpass [expr {$vsgpass - $vthpass}]
        set vgs1 [weak_vgs $params $nkind tt_27 $l_pair $idpair $wl1]
        set vsg3 [expr {$vthload + $vov3}]
        set vsg6 [expr {[param $params $pkind tt_27 vth $l_stage2] + $vov6}]
        set ntail [param $params $nkind tt_27 n $l_tail]

        foreach {name kind l wl id gm region vgs} [list \
            M1 $nkind $l_pair $wl1 $idpair [expr {$idpair / ($n1 * $ut27)}] weak $vgs1 \
            M2 $nkind $l_pair $wl1 $idpair [expr {$idpair / ($n1 * $ut27)}] weak $vgs1 \
            M3 $pkind $l_load $wl3 $idpair [expr {2 * $idpair / $vov3}] strong $vsg3 \
            M4 $pkind $l_load $wl3 $idpair [expr {2 * $idpair / $vov3}] strong $vsg3 \
            M5 $nkind $l_tail $wl5 $id5 [expr {$id5 / ($ntail * $ut27)}] weak \
                [weak_vgs $params $nkind tt_27 $l_tail $id5 $wl5] \
            M6 $pkind $l_stage2 $wl6 $id6 [expr {2 * $id6 / $vov6}] strong $vsg6 \
            M7 $nkind $l_tail $wl7 $id6 [expr {$id6 / ($ntail * $ut27)}] weak \
                [weak_vgs $params $nkind tt_27 $l_tail $id6 $wl7] \
            M8 $nkind $l_tail $wl8 $iref [expr {$iref / ($ntail * $ut27)}] weak \
                [weak_vgs $params $nkind tt_27 $l_tail $iref $wl8] \
            MP $pkind $l_pass $wlpass $ipass [expr {2 * $ipass / $vovpass}] strong $vsgpass \
        ] {
            set w [round_up [expr {$wl * $l}]]
            set nf [expr {max(1, int(ceil($w / $fingermax)))}]
            dict set devices $name [dict create kind $kind w $w l $l nf $nf id $id gm $gm region $region vgs $vgs]
        }

        # headroom at vin_min
        set headrooms {}
        foreach corner {ss_m40 sf_m40 fs_m40} {
            set u [ut $corner]
            set vs [expr {$vref - [weak_vgs $params $nkind $corner $l_pair $idpair $wl1]}]
            if {$vs < 4 * $u - 1e-9} {
                fail [format "branch tail: VREF - VGS1 = %.4f V at %s leaves M5 under 4 Ut (%.4f V)" $vs $corner [expr {4 * $u}]]
            }
            set vsg3 [expr {[param $params $pkind $corner vth $l_load] + \
                            [strong_vov $params $pkind $corner $l_load $idpair $wl3 1]}]
            lappend headrooms $corner "stage 1" [headroom $vin_min $corner "stage 1" \
                [list VSG3 $vsg3 VDS1 [expr {4 * $u}] VDS5 $vs]]
            set vsg [pass_vsg $params $corner $l_pass $ipass $wlpass $vdo]
            lappend headrooms $corner "stage 2" [headroom $vin_min $corner "stage 2" \
                [list VSG(pass) $vsg VDS7 [expr {4 * $u}]]]
        }
        lappend steps "headroom at VIN = $vin_min V: every branch fits at ss_m40, sf_m40 and fs_m40"

        return [dict create free $early cl $cl devices $devices steps $steps heads $headrooms \
                    vgate $vgate r1 $r1 r2 $r2 cc $cc weakest $weakest idpair $idpair pairrule $pairrule]
    }

    proc table {sizes} {
        set out [list "| device | kind | W (um) | L (um) | fingers | I_D (uA) | gm (uS) | region |" \
                      "|---|---|---|---|---|---|---|---|"]
        dict for {name device} [dict get $sizes devices] {
            dict with device {}
            lappend out [format "| %s | %s | %.2f | %g | %d | %.3f | %.2f | %s |" \
                             $name $kind $w $l $nf [expr {$id * 1e6}] [expr {$gm * 1e6}] $region]
        }
        return [join $out \n]
    }

    proc deck {sizes targets} {
        variable rsheet
        dict with targets {}
        set devices [dict get $sizes devices]
        set lines [list \
            "* sized amplifier, pass device and divider at the operating point, tt 27 C" \
            "* generated by sizing/size_ldo.tcl; VIN $vin_op V, load $iload_max A"]
        lappend lines {*}[corners::includes tt_27] "" \
            "VIN vin 0 $vin_op" "VREF vref 0 $vref" "IREF vin n8 $iref" "ILOAD vout 0 $iload_max"
        set terminals {
            M8 {n8 n8 0 0} M5 {s n8 0 0} M1 {a1 vref s 0} M2 {a fb s 0}
            M3 {a1 a1 vin vin} M4 {a a1 vin vin} M6 {g a vin vin} M7 {g n8 0 0}
            MP {vout g vin vin}
        }
        dict for {name nodes} $terminals {
            set device [dict get $devices $name]
            lappend lines [format "X%s %s sky130_fd_pr__%s W=%.2f L=%g nf=%d" \
                               $name $nodes [dict get $device kind] [dict get $device w] [dict get $device l] [dict get $device nf]]
        }
        lappend lines [format "CC a g %.4g" [dict get $sizes cc]]
        foreach {name nodes r} [list R2 "vout fb 0" [dict get $sizes r2] R1 "fb 0 0" [dict get $sizes r1]] {
            lappend lines [format "X%s %s sky130_fd_pr__res_high_po_0p35 l=%.2f" \
                               $name $nodes [expr {$r / $rsheet * 0.35}]]
        }

        # |VGS| from the terminal nodes, not the model's internal ones
        lappend lines "" ".control" "op" "echo \"node fb \$&v(fb) vout \$&v(vout) g \$&v(g)\""
        foreach name {M1 M2 M3 M4 M5 M6 M7 M8 MP} {
            set kind [dict get $devices $name kind]
            lassign [dict get $terminals $name] drain gate source
            if {[string match p* $kind]} {
                set vgs "v($source) - v($gate)"
            } elseif {$source eq "0"} {
                set vgs "v($gate)"
            } else {
                set vgs "v($gate) - v($source)"
            }
            set vector "@m.x[string tolower $name].msky130_fd_pr__$kind"
            lappend lines "let vgs_[string tolower $name] = $vgs" \
                "echo \"op $name \$&${vector}\[id\] \$&${vector}\[gm\] \$&vgs_[string tolower $name]\""
        }
        lappend lines ".endc" ".end"
        return [join $lines \n]
    }

    proc main {argv} {
        variable usage
        if {[llength $argv] < 2 || [llength $argv] > 3} { fail $usage }
        lassign $argv paramsfile targetsfile outdir
        if {$outdir eq ""} { set outdir build/sizing }
        set params [readparams $paramsfile]
        set targets [readtargets $targetsfile]
        set sizes [chain $params $targets]
        if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }

        foreach step [dict get $sizes steps] { puts "size_ldo: $step" }
        set text [table $sizes]
        puts $text
        file mkdir $outdir
        set f [open [file join $outdir table.md] w]
        puts $f $text
        close $f
        set f [open [file join $outdir sized.txt] w]
        dict for {name device} [dict get $sizes devices] {
            dict with device {}
            puts $f "$name $kind $w $l $nf $id $gm $region $vgs"
        }
        close $f
        set f [open [file join $outdir sized.sp] w]
        puts $f [deck $sizes $targets]
        close $f
        puts "size_ldo: wrote [file join $outdir sized.txt], sized.sp and table.md"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
    exit 0
}
