source [file join $::root sizing size_ldo.tcl]

set sizecases tests/cases/sizing
set sizeparams build/sizing/kit_params.txt

proc sizerun {args} {
    lassign [runcmd tclsh sizing/size_ldo.tcl {*}$args] status msg
    return [list $status [lindex [split $msg \n] end]]
}

proc within {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

# kit parameters
test sizing-params "kit_params.txt: 5 numbers for 3 lengths of 4 kinds at 4 corners" -body {
    set params [size::readparams $sizeparams]
    set kinds {}
    set corners {}
    dict for {key value} $params {
        lassign $key kind corner
        dict incr kinds $kind
        dict incr corners $corner
    }
    list [dict size $params] [lsort [dict keys $kinds]] [lsort [dict keys $corners]]
} -result {240 {nfet_01v8 nfet_g5v0d10v5 pfet_01v8 pfet_g5v0d10v5} {fs_m40 sf_m40 ss_m40 tt_27}}

# second simulation at one point, op at fixed gate voltages; the gate
# capacitance is held against the oxide alone, 3.9 eps0 / toxe with toxe
# 11.6 nm (n) and 11.75 nm (p) from the kit's model cards, so 2.977 and
# 2.939 fF/um2, and overlaps add 5 to 25 % on top
set kit [size::readparams $sizeparams]
foreach {kind l s cox} {nfet_g5v0d10v5 1 1 2.977 pfet_g5v0d10v5 0.5 -1 2.939} {
    set vth [size::param $kit $kind tt_27 vth $l]
    set rc [catch {exec sh -c "cd build/sizing && ngspice -D pdk=$::env(PDK_ROOT) -D kind=$kind -D l=$l -D s=$s -D vth=$vth -b ../../$sizecases/kit_check.sp 2>&1"} out]
    set c [dict create]
    foreach {all name value} [regexp -all -inline -line {^check (\S+(?: \S+)?) (\S+)$} $out] {
        dict set c $name $value
    }
    set ut [size::ut tt_27]
    test sizing-kit-vth-$kind "$kind L $l: |ID| at Vth is 100 nA W/L within 2 %" -body {
        set id [dict get $c "id_at 0"]
        list [within $id [expr {1e-7 * 10 / $l}] 0.02] $id
    } -match glob -result {1 *}
    test sizing-kit-kp-$kind "$kind L $l: ID at Vth + 0.45 V from ID at Vth + 0.25 V and k' within 2 %" -body {
        set kp [size::param $kit $kind tt_27 kp $l]
        set ia [dict get $c "id_at 0.25"]
        set ib [dict get $c "id_at 0.45"]
        set want [expr {(sqrt($ia) + 0.2 * sqrt($kp / 2 * 10 / $l)) ** 2}]
        list [within $ib $want 0.02] "simulated $ib A, from k' $want A"
    } -match glob -result {1 *}
    test sizing-kit-n-$kind "$kind L $l: n from ID at Vth - 0.3 and - 0.2 V within 10 %" -body {
        set n [size::param $kit $kind tt_27 n $l]
        set n2 [expr {0.1 / ($ut * log([dict get $c "id_at -0.2"] / [dict get $c "id_at -0.3"]))}]
        list [within $n2 $n 0.1] "second $n2, kit_params $n"
    } -match glob -result {1 *}
    test sizing-kit-lambda-$kind "$kind L $l: gds at |VDS| 1.5 V is lambda I0 within 30 %" -body {
        set lambda [size::param $kit $kind tt_27 lambda $l]
        set i1 [dict get $c id_sat]
        set gds [expr {([dict get $c id_sat2] - $i1) / 0.1}]
        set want [expr {$lambda * $i1 / (1 + $lambda * 1.5)}]
        list [within $gds $want 0.3] "gds $gds S, lambda I0 $want S"
    } -match glob -result {1 *}
    test sizing-kit-cgate-$kind "$kind L $l: gate capacitance 1.0 to 1.3 times the oxide's $cox fF/um2" -body {
        set q [expr {[size::param $kit $kind tt_27 cgate $l] / $cox}]
        list [expr {$q >= 1.0 && $q <= 1.3}] $q
    } -match glob -result {1 *}
}

# sized deck against ngspice's operating point, tt 27 C
set sized {}
set f [open build/sizing/sized.txt]
foreach line [split [string trim [read $f]] \n] {
    lassign $line name kind w l nf id gm region vgs
    dict set sized $name [list $id $gm $region $vgs]
}
close $f
catch {exec sh -c "cd build/sizing && ngspice -b sized.sp 2>&1"} opout
test sizing-op-loop "sized.sp: the loop holds FB at VREF and VOUT at 1.8 V within 1 %" -body {
    regexp -line {^node fb (\S+) vout (\S+)} $opout -> fb vout
    list [within $fb 0.9 0.01] [within $vout 1.8 0.01]
} -result {1 1}
proc opline {name} {
    if {![regexp -line "^op $name (\\S+) (\\S+) (\\S+)\$" $::opout -> id gm vgs]} { error "no op line for $name" }
    list $id $gm $vgs
}
dict for {name row} $sized {
    lassign $row id gm region vgs
    if {$name in {M8 MP}} continue
    test sizing-op-$name "$name ($region): ngspice's I_D within 10 % and gm within 25 % of the script's" -body {
        lassign [opline $name] simid simgm simvgs
        set msg [format "I_D script %.4g A, ngspice %.4g A; gm script %.4g S, ngspice %.4g S; |VGS| script %.4f V, ngspice %.4f V" \
                     $id $simid $gm $simgm $vgs $simvgs]
        puts "sizing: $name: $msg"
        list [within $simid $id 0.1] [within $simgm $gm 0.25] $msg
    } -match glob -result {1 1 *}
}

# the deck forces the drain current of M8 (the ideal reference) and of MP
# (the load and the divider), so their gate voltage is held instead
foreach {name what} {M8 "the ideal reference" MP "the load and the divider"} {
    lassign [dict get $sized $name] id gm region vgs
    test sizing-op-$name-id-forced "$name ($region): I_D is $what, forced by the deck; |VGS| within 5 % and gm within 25 % of the script's" -body {
        lassign [opline $name] simid simgm simvgs
        set msg [format "|VGS| script %.4f V, ngspice %.4f V; gm script %.4g S, ngspice %.4g S" $vgs $simvgs $gm $simgm]
        puts "sizing: $name: $msg"
        list [within $simvgs $vgs 0.05] [within $simgm $gm 0.25] $msg
    } -match glob -result {1 1 *}
}

# the reference design's own numbers: Cc 2.2 pF, gm1 1.106 mS, I_D1 22 uA,
# I_D6 244 uA for GBW 80 MHz, 20 V/us and 10 pF
test sizing-paper "paper targets: Cc, gm1, I_D1 and I_D6 within 1 % of the hand numbers" -body {
    set targets [size::readtargets $sizecases/paper.txt]
    set early [size::free $targets [dict get $targets cl]]
    set out {}
    foreach {name hand} {cc 2.2e-12 gm1 1.106e-3 id1 22e-6 id6 244e-6} {
        lappend out $name [within [dict get $early $name] $hand 0.01]
    }
    set out
} -result {cc 1 gm1 1 id1 1 id6 1}

# the chain says where it used weak inversion
test sizing-weak "the run names the weak-inversion devices and the gm it uses" -body {
    set f [open build/sizing/size_ldo.log]; set log [read $f]; close $f
    regexp {M1, M2 [^\n]*weak inversion, gm = I/\(n Ut\)} $log
} -result 1

# weakest corner, in both orders
proc passparams {slow} {
    set params [dict create]
    foreach corner {tt_27 ss_m40 sf_m40 fs_m40} {
        set kp [expr {$corner eq $slow ? 3e-5 : 5e-5}]
        dict set params [list pfet_g5v0d10v5 $corner vth 0.5] 1.0
        dict set params [list pfet_g5v0d10v5 $corner kp 0.5] $kp
        dict set params [list pfet_g5v0d10v5 $corner lambda 0.5] 0.1
    }
    return $params
}
test sizing-weakest "the pass device is sized at the corner of least k', in either of two orders" -body {
    set targets [size::readtargets sizing/targets.txt]
    list [lindex [size::pass_size [passparams ss_m40] $targets] 1] [lindex [size::pass_size [passparams sf_m40] $targets] 1]
} -result {ss_m40 sf_m40}

# round kit: the same devices at every corner, n 2; each case file lays
# its own lines over it
proc roundkit {args} {
    set params [dict create]
    foreach corner {tt_27 ss_m40 sf_m40 fs_m40} {
        foreach {kind l vth kp lambda} {
            nfet_g5v0d10v5 1   0.8 1e-4 0.05
            nfet_g5v0d10v5 2   0.8 1e-4 0.02
            pfet_g5v0d10v5 1   0.9 4e-5 0.05
            pfet_g5v0d10v5 0.5 0.9 4e-5 0.2
        } {
            foreach {name value} [list vth $vth kp $kp lambda $lambda cgate 3.0 n 2.0] {
                dict set params [list $kind $corner $name [expr {double($l)}]] $value
            }
        }
    }
    foreach case $args {
        set params [dict merge $params [size::readparams $::sizecases/$case]]
    }
    return $params
}
set targets [size::readtargets sizing/targets.txt]

# pair: the common-mode rule wins above a fs_m40 Vth of 0.8585 V
test sizing-pair-rule "the pair takes the wider of its two W/L rules, with either one the wider" -body {
    list [lindex [size::pair_wl [roundkit params_pair_cmr.txt] $targets 2e-6] 1] \
        [lindex [size::pair_wl [roundkit params_pair_weak.txt] $targets 2e-6] 1]
} -result {cmr weak}

# tail: VREF - VGS1 of 4 Ut passes, 1 mV less fails
test sizing-tail-limit "the pair at the common-mode limit leaves the tail exactly 4 Ut at fs_m40 and passes" -body {
    set sizes [size::chain [roundkit params_pair_cmr.txt] $targets]
    dict get $sizes pairrule
} -result cmr
test sizing-tail-over "a pair Vth 1 mV above fs_m40's at ss_m40 leaves the tail under 4 Ut and fails" -body {
    errof {size::chain [roundkit params_tail_over.txt] $targets}
} -result {size_ldo: branch tail: VREF - VGS1 = 0.0794 V at ss_m40 leaves M5 under 4 Ut (0.0804 V)}

# gm1: I/(n Ut) reaches 2 pi GBW Cc at GBW = SR / (4 pi n Ut), 7.69 MHz here
test sizing-gm1-raised "GBW 7.8 MHz: I_D1 is raised to gm1 n Ut" -body {
    set case [size::readtargets $sizecases/targets_gm1_raised.txt]
    set sizes [size::chain [roundkit] $case]
    set gm1 [dict get $sizes free gm1]
    list [within [dict get $sizes idpair] [expr {$gm1 * 2.0 * [size::ut tt_27]}] 1e-9] \
        [expr {[dict get $sizes idpair] > [dict get $sizes free id1]}]
} -result {1 1}
test sizing-gm1-kept "GBW 7.6 MHz: I_D1 stays SR Cc / 2" -body {
    set case [size::readtargets $sizecases/targets_gm1_kept.txt]
    set sizes [size::chain [roundkit] $case]
    expr {[dict get $sizes idpair] == [dict get $sizes free id1]}
} -result 1

# pass device: VSG at sf_m40 is 2.0 V - 4 Ut = 1.9196 V
test sizing-pass-vth-over "a pass-device |Vth| 1 mV above VSG fails, naming the corner" -body {
    errof {size::chain [roundkit params_pass_over.txt] $targets}
} -result {size_ldo: pass device: VSG 1.9196 V is not above |Vth| 1.9206 V at sf_m40}
test sizing-pass-vth-inside "a pass-device |Vth| 1 mV below VSG sizes at that corner" -body {
    lrange [size::pass_size [roundkit params_pass_inside.txt] $targets] 1 2
} -result {sf_m40 saturation}

# headroom: exactly 2.0 V fits, 2.005 V does not
test sizing-headroom-fits "a branch of exactly 2.0 V at VIN = 2.0 V passes" -body {
    size::headroom 2.0 ss_m40 test {VSG 1.2 VDS 0.8}
} -result 2.0
test sizing-headroom-over "a branch of 2.005 V at VIN = 2.0 V fails, naming the branch" -body {
    errof {size::headroom 2.0 ss_m40 test {VSG 1.205 VDS 0.8}}
} -result {size_ldo: branch test needs 2.005 V at VIN = 2 V at ss_m40 (VSG 1.205 V + VDS 0.800 V)}

# bad input
foreach {name params targets want} [list \
    params_missing  $sizecases/none.txt            sizing/targets.txt  {*parameters file */none.txt: cannot be read} \
    params_garbled  $sizecases/params_garbled.txt  sizing/targets.txt  {*params_garbled.txt:2: not 'kind corner name value unit'*} \
    params_nan      $sizecases/params_nan.txt      sizing/targets.txt  {*params_nan.txt:2: kp:1 of nfet_g5v0d10v5 = 'fast' is not a number} \
    params_nokit    $sizecases/params_nokit.txt    sizing/targets.txt  {*params_nokit.txt:2: unknown kind 'nokit'*} \
    params_duplicate $sizecases/params_duplicate.txt sizing/targets.txt {*params_duplicate.txt:3: vth:1.0 of nfet_g5v0d10v5 at tt_27 is given again (first on line 1)} \
    params_length   $sizecases/params_length.txt   sizing/targets.txt  {*params_length.txt:2: 'kp:1.2.3' is not one of vth, kp, lambda, cgate, n with :L} \
    targets_missing $sizeparams                    $sizecases/none.txt {*targets file */none.txt: cannot be read} \
    targets_gbw0    $sizeparams                    $sizecases/targets_gbw0.txt  {*targets_gbw0.txt:10: target gbw = 0 is not above zero} \
    targets_negative $sizeparams                   $sizecases/targets_negative.txt {*targets_negative.txt:11: target sr = -5e6 is not above zero} \
    targets_nosr    $sizeparams                    $sizecases/targets_nosr.txt {*targets_nosr.txt: no target sr} \
    targets_duplicate $sizeparams                  $sizecases/targets_duplicate.txt {*targets_duplicate.txt:11: target gbw is given again (first on line 10)} \
] {
    test sizing-bad-$name "$name: exit 1 with its cause" -body {
        sizerun $params $targets build/tests/sizing_bad
    } -match glob -result [list 1 $want]
}

test sizing-bad-usage "one argument: exit 1 with the usage" -body {
    sizerun $sizeparams
} -match glob -result {1 {size_ldo: usage: tclsh sizing/size_ldo.tcl PARAMS TARGETS ?OUTDIR?; *(default build/sizing)}}

# the committed table is the script's current output
test sizing-doc "the tt 27 C table in the sizing document is the one the script writes" -body {
    set f [open build/sizing/table.md]; set table [string trim [read $f]]; close $f
    set f [open doc/sizing.md]; set doc [read $f]; close $f
    expr {[string first $table $doc] >= 0}
} -result 1

# kit parameters of a made-up kit root fail and write no parameter line
test sizing-kit-nokit "kit_params.sp on the made-up kit root nokit: ngspice fails, no parameter line" -body {
    file delete -force build/tests/nokit
    file mkdir build/tests/nokit
    file copy -force sizing/studies/spiceinit build/tests/nokit/.spiceinit
    set rc [catch {exec sh -c "cd build/tests/nokit && ngspice -D pdk=/opt/nokit -b ../../../sizing/kit_params.sp > run.log 2>&1"}]
    set lines 0
    if {[file exists build/tests/nokit/kit_params.txt]} {
        set f [open build/tests/nokit/kit_params.txt]
        set lines [llength [regexp -all -inline -line {^\S+ \S+ \S+ \S+ \S+$} [read $f]]]
        close $f
    }
    list $rc $lines
} -result {1 0}
