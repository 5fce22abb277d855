source [file join $::root tools ldo_op.tcl]

set ldocases tests/cases/ldo
set ldonet build/netlist/ldo.spice

proc ldorun {args} { runcmd tclsh tools/ldo_op.tcl {*}$args }

# headroom at VIN = 2.0 V, 20 mA, ss, sf and fs at -40 and 125 C
set headroom [ldorun headroom $ldonet -dir build/ldo_op]
test ldo-headroom "every held device keeps VDS - VDSAT of 50 mV or more at VIN 2.0 V" -body {
    lassign $headroom status out
    list $status [lindex [split $out \n] end]
} -match glob -result {0 {ldo_op: * held margins, every one at 50 mV or more: pass}}
test ldo-headroom-count "the margins cover every MOS device of ldo at six corners" -body {
    set devs [ldo_op::devices [ldo_op::subckts $ldonet] ldo]
    list [regexp -all -line {^margin (ss|sf|fs)_(m40|125) } [lindex $headroom 1]] [expr {6 * [llength $devs]}]
} -match regexp -result {^(\d+) \1$}

foreach {case want} {
    margins_pass        {0 {*3 held margins*pass}}
    margins_under       {1 {*under 50 mV: xdut.xota.xm5 at ss_m40: 49.9 mV*FAIL}}
    margins_under_last  {1 {*under 50 mV: xdut.xota.xm5 at fs_m40: 49.9 mV*FAIL}}
    margins_garbled     {2 {ldo_op: line 2 is not 'margin CORNER DEVICE VOLTS'*}}
    margins_nan         {2 {ldo_op: line 1 is not 'margin CORNER DEVICE VOLTS' with a finite number*}}
    margins_inf         {2 {ldo_op: line 1 is not 'margin CORNER DEVICE VOLTS' with a finite number*}}
    margins_same_name   {1 {*under 50 mV: xdut.xota.xmp at ss_m40: 10.0 mV*FAIL}}
    margins_exempt_only {2 {ldo_op: no margin line to hold}}
    margins_missing     {2 {ldo_op: margins file */margins_missing.txt: cannot be read}}
} {
    test ldo-check-$case "margin check, case $case" -body {
        ldorun check $ldocases/$case.txt
    } -match glob -result $want
}
test ldo-check-limit "a limit given as 49 mV passes the 49.9 mV case" -body {
    lindex [ldorun check $ldocases/margins_under.txt -limit 0.049] 0
} -result 0

# line and load from the two VOUT values each bench prints, tt 27 C
proc simvalues {bench} {
    if {[catch {simlogs signoff/ldo.toml $bench --schematic} logs]} { return [list error $logs] }
    set run [lsearch -inline -not -glob [dict keys $logs] *vddl*]
    if {$run eq ""} { return [list error "no run log of $bench at tt_27"] }
    set text [dict get $logs $run]
    set out {}
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set out $name $value
    }
    return $out
}
test ldo-line-hand "line_reg at tt 27 C is |VOUT(4.3 V) - VOUT(3.0 V)| / 1.3 V in mV/V" -body {
    set v [simvalues line]
    set hand [expr {abs([dict get $v vout_4v3_v] - [dict get $v vout_3v0_v]) / 1.3 * 1000}]
    set printed [dict get $v line_reg_mv_per_v]
    puts "ldo: line_reg hand $hand mV/V, printed $printed mV/V"
    expr {abs($hand - $printed) <= 0.01 * abs($hand) + 1e-4}
} -result 1
test ldo-load-hand "load_reg at tt 27 C is |VOUT(0) - VOUT(20 mA)| / 20 mA in mV/mA" -body {
    set v [simvalues load]
    set hand [expr {abs([dict get $v vout_0ma_v] - [dict get $v vout_20ma_v]) / 20 * 1000}]
    set printed [dict get $v load_reg_mv_per_ma]
    puts "ldo: load_reg hand $hand mV/mA, printed $printed mV/mA"
    expr {abs($hand - $printed) <= 0.01 * abs($hand) + 1e-4}
} -result 1

# dropout: the bench's search of DC points against a ramp of VIN at 20 mA
# with the 1 uF output capacitor, 0.2 V/ms
test ldo-dropout-ramp "dropout at tt 27 C: bench and VIN ramp agree within 20 mV" -body {
    set v [simvalues dropout]
    set bench [dict get $v dropout_mv]
    set dir build/tests/ldo_ramp
    corners::rundir $dir
    set lines [concat [list "* dropout by a ramp of VIN"] [corners::includes tt_27]]
    lappend lines ".include [file normalize $ldonet]" \
        "VIN vin 0 pwl(0 3.7 1m 3.7 11m 1.7)" "VREF vref 0 0.9" "VDDL vddl 0 1.8" \
        "Xdut vin vout vout 0 vref vddl vddl ldo" "ILOAD vout 0 0.02" "COUT vout cx 1u" "RESR cx 0 0.03" \
        ".control" "tran 2u 11m" "meas tran v37 find v(vout) at=0.9m" "let target = v37 * 0.98" \
        "meas tran tdo when v(vout)=target fall=1" "meas tran vdo find v(vin) at=tdo" \
        "let dropout = (vdo - target) * 1000" "echo \"ramp dropout_mv = \$&dropout\"" ".endc" ".end"
    set f [open $dir/ramp.sp w]; puts $f [join $lines \n]; close $f
    catch {exec sh -c "cd $dir && ngspice -b ramp.sp 2>&1"} out
    if {![regexp -line {^ramp dropout_mv = (\S+)$} $out -> ramp]} { return "no ramp figure" }
    puts "ldo: dropout bench $bench mV, ramp $ramp mV"
    list [expr {abs($bench - $ramp) <= 20}] [expr {$bench > 0 && $bench < 1000}]
} -result {1 1}

# the operating-point table of the design document is the tool's current output
test ldo-doc "the tt 27 C operating-point table in the design document is the one the tool writes" -body {
    lassign [ldorun table $ldonet -dir build/ldo_op] status out
    set table [join [lrange [split $out \n] 1 end] \n]
    set f [open doc/design.md]; set doc [read $f]; close $f
    list $status [expr {[string first $table $doc] >= 0}]
} -result {0 1}

# the tool's operating point against a plain op run with its own deck
proc plainop {corner vin} {
    set dir build/tests/ldo_plain_$corner
    corners::rundir $dir
    set lines [list "* plain operating point of ldo, $corner, VIN $vin V, 20 mA"]
    lappend lines {*}[corners::includes $corner] ".include [file normalize $::ldonet]" \
        "VIN vin 0 $vin" "VREF vref 0 0.9" "VDDL vddl 0 1.8" "Xdut vin vout vout 0 vref vddl vddl ldo" \
        "ILOAD vout 0 0.02" ".control" "op" "print all" \
        "print @r.xdut.xdiv.xr2_1.x0.rbody\[i\] @r.xdut.xdiv.xrl1.x0.rbody\[i\]" ".endc" ".end"
    set f [open $dir/plain.sp w]
    puts $f [join $lines \n]
    close $f
    lassign [runcmd sh -c "cd $dir && ngspice -b plain.sp"] status out
    set v [dict create]
    foreach {all node value} [regexp -all -inline -line {^(\S+) = (\S+)$} $out] { dict set v [string tolower $node] $value }
    return $v
}
proc toolop {corner vin} {
    lassign [ldo_op::simulate $::ldonet $corner $vin 0.02 build/tests/ldo_tool_$corner] vout values
    return $values
}
foreach {corner vin} {tt_27 3.7 ss_m40 2.0} {
    test ldo-op-vds-$corner "VDS of M5 and M7 as the tool reads them equal the node voltages of a plain op run, $corner, VIN $vin V" -body {
        set plain [plainop $corner $vin]
        set tool [toolop $corner $vin]
        set m5 [lindex [dict get $tool xdut.xota.xm5] 2]
        set m7 [lindex [dict get $tool xdut.xota.xm7] 2]
        puts [format "ldo: %s VIN %s V: VDS M5 %.4f / %.4f V, M7 %.4f / %.4f V (tool / plain)" $corner $vin \
            $m5 [dict get $plain xdut.xota.s] $m7 [dict get $plain xdut.g]]
        list [expr {abs($m5 - [dict get $plain xdut.xota.s]) < 1e-3}] [expr {abs($m7 - [dict get $plain xdut.g]) < 1e-3}]
    } -result {1 1}
}
test ldo-op-kcl "the tool's currents keep Kirchhoff's law at tt 27 C: tail, second stage, pass device" -body {
    set plain [plainop tt_27 3.7]
    set tool [toolop tt_27 3.7]
    foreach name {xm1 xm2 xmcd xm5 xm6 xm7} { set i($name) [expr {abs([lindex [dict get $tool xdut.xota.$name] 0])}] }
    set pass [expr {abs([lindex [dict get $tool xdut.xpass.xmp] 0])}]
    set divider [expr {abs([dict get $plain {@r.xdut.xdiv.xr2_1.x0.rbody[i]}])}]
    set minimum [expr {abs([dict get $plain {@r.xdut.xdiv.xrl1.x0.rbody[i]}])}]
    set tail [expr {$i(xm1) + $i(xm2) + $i(xmcd)}]
    set load [expr {0.02 + $divider + $minimum}]
    puts [format "ldo: tail %.4g / %.4g A, M6 %.4g / M7 %.4g A, pass %.6g / %.6g A" $tail $i(xm5) $i(xm6) $i(xm7) $pass $load]
    list [expr {abs($tail - $i(xm5)) < 0.01 * $i(xm5)}] [expr {abs($i(xm6) - $i(xm7)) < 0.01 * $i(xm7)}] \
        [expr {abs($pass - $load) < 1e-3 * $load}]
} -result {1 1 1}

# vout at the crossings, against the locked limits
foreach {case arguments want} {
    tight     {-limits tests/cases/ldo/limits_tight.toml}  {1 {*vout_v 1.7997 NOT MET*}}
    nomax     {-limits tests/cases/ldo/limits_nomax.toml}  {2 {ldo_op: limits file tests/cases/ldo/limits_nomax.toml: row vout has no numeric min and max}}
    nolimits  {-limits tests/cases/ldo/no_such.toml}       {2 {ldo_op: limits file tests/cases/ldo/no_such.toml: cannot be read}}
    novout    {-bench tests/cases/ldo/bench_novout.sp}     {2 {ldo_op: no vout_v at ss_m40, res and cap low, VIN 3.0 V, VDDL 1.62 V}}
    nobench   {-bench tests/cases/ldo/no_such.sp}          {2 {ldo_op: bench tests/cases/ldo/no_such.sp: cannot be read}}
} {
    test ldo-crossings-$case "crossings, case $case" -body {
        ldorun crossings $ldonet -dir build/tests/crossings_$case {*}$arguments
    } -match glob -result $want
}

# psrr, step and startup at tt 27 C against a second computation
proc benchfigures {bench run} {
    if {[catch {simlogs signoff/ldo.toml $bench --schematic} logs]} { return [list error $logs] }
    if {![dict exists $logs $run]} { return [list error "no run $run of $bench"] }
    set out {}
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [dict get $logs $run]] { dict set out $name $value }
    return $out
}
proc rippledeck {} {
    set dir build/tests/ldo_ripple
    corners::rundir $dir
    set lines [list "* 10 mV of 1 kHz ripple on VIN, 20 mA, tt 27 C"]
    lappend lines {*}[corners::includes tt_27] ".include [file normalize $::ldonet]" \
        "VIN vin 0 dc 3.7 sin(3.7 0.01 1k)" "VREF vref 0 0.9" "VDDL vddl 0 1.8" \
        "Xdut vin vout vout 0 vref vddl vddl ldo" "ILOAD vout 0 0.02" "COUT vout esr 1u" "RESR esr 0 0.03" \
        ".control" "tran 2u 6m 0 2u" "meas tran vmax max v(vout) from=4m to=6m" "meas tran vmin min v(vout) from=4m to=6m" \
        "let ripple = (vmax - vmin) / 2" "echo \"ripple_v = \$&ripple\"" ".endc" ".end"
    set f [open $dir/ripple.sp w]
    puts $f [join $lines \n]
    close $f
    lassign [runcmd sh -c "cd $dir && ngspice -b ripple.sp"] status out
    if {![regexp -line {^ripple_v = (\S+)$} $out -> ripple]} { return none }
    return $ripple
}
test ldo-psrr-ripple "psrr at 1 kHz, 20 mA, within 3 dB of a transient with 10 mV of ripple on VIN" -body {
    set bench [dict get [benchfigures psrr tt_27_iload_0.02_vdd_3.7] psrr_1k_db]
    set ripple [rippledeck]
    set tran [expr {20 * log10(0.01 / $ripple)}]
    puts [format "ldo: psrr at 1 kHz, 20 mA: bench %.1f dB, transient %.1f dB (%.3g V of ripple)" $bench $tran $ripple]
    expr {abs($bench - $tran) <= 3}
} -result 1
test ldo-step-hand "undershoot within 40 % of the charge that COUT gives up while the loop catches the 20 mA step" -body {
    set v [benchfigures step tt_27_vdd_3.7]
    set time [expr {[dict get $v step_tlow_us] * 1e-6}]
    # the pass device's current rises about linearly until VOUT's minimum
    set hand [expr {(0.02 - 0.0001) * ($time / 2 / 1e-6 + 0.03) * 1000}]
    set printed [dict get $v undershoot_mv]
    puts [format "ldo: undershoot printed %.1f mV, hand %.1f mV (minimum %.2f us after the step)" $printed $hand [expr {$time * 1e6}]]
    expr {$printed > 0.6 * $hand && $printed < 1.4 * $hand}
} -result 1
# the soft start's time constant by hand: the kit's nominal sheet resistance
# of res_high_po (325 ohm a square, 0.35 um wide) and MiM density (2 fF/um2
# and 0.19 fF/um of edge), with the segment and unit counts of the size table
proc softstart_tau {{path xschem/gen_ldo.tcl}} {
    # the generator's own reader of its size table, in an interpreter of its
    # own so that a copy does not replace the table the other tests read
    set child [interp create]
    set fail [catch {
        $child eval [list source $path]
        set table [$child eval ldo::table]
    } msg]
    interp delete $child
    if {$fail} { error $msg }
    foreach name {RSS RSF CSS CSF} {
        if {![dict exists $table $name]} { error "no RSS/RSF or CSS/CSF row in the size table" }
    }
    set r [expr {[dict get $table RSS count] * 325.0 * [dict get $table RSS L] / 0.35}]
    set c [expr {[dict get $table CSS count] * (2e-15 * [dict get $table CSS W] * [dict get $table CSS L]
                                              + 0.19e-15 * 2 * ([dict get $table CSS W] + [dict get $table CSS L]))}]
    return [expr {$r * $c}]
}
test ldo-startup-hand "start-up at tt 27 C: from 90 % into the 2 % band in ln 5 soft-start time constants, within 20 %, and no peak above the final value" -body {
    set v [benchfigures startup tt_27_vdd_3.7]
    set tau [softstart_tau]
    # fb = VREF (1 - exp(-t/RC)): VOUT takes RC ln(0.1/0.02) from 90 % to 98 %
    set printed [expr {[dict get $v t_start_us] - [dict get $v startup_t90_us]}]
    set hand [expr {$tau * log(5) * 1e6}]
    # along the exponential COUT takes 2 VREF / RC and the load at its start;
    # after the first microseconds the loop follows it from below, so the peak
    # is the final value
    set peak [dict get $v vout_peak_v]
    set final [dict get $v startup_vout_final_v]
    set current [expr {1e-6 * $final / $tau + $final / 90.0}]
    puts [format "ldo: start-up from 90 %% into the band %.1f us, hand %.1f us (RC %.1f us); peak %.4f V, final %.4f V; charging current by hand %.0f mA" \
        $printed $hand [expr {$tau * 1e6}] $peak $final [expr {$current * 1e3}]]
    expr {abs($printed - $hand) < 0.2 * $hand && $peak - $final < 0.001}
} -result 1
test ldo-startup-hand-table "the hand time constant reads the size table: a missing row or file fails" -body {
    set f [open xschem/gen_ldo.tcl]
    set table [read $f]
    close $f
    set copy [tcltest::makeFile [regsub -line {^\s*\{\{CSS CSF\}.*$} $table {}] gen_ldo_nocss.tcl]
    list [catch {softstart_tau $copy} msg] $msg [catch {softstart_tau [file join [tcltest::temporaryDirectory] nosuch.tcl]}]
} -result {1 {no RSS/RSF or CSS/CSF row in the size table} 1}
