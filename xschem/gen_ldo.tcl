namespace eval ldo {
    # W and L in um. Count is the number of resistor segments in series or of
    # capacitor units in parallel.
    variable sizes {
        {name kind W L nf count}
        {MIP       pfet_01v8         1     0.5  1  1}
        {MIN       nfet_01v8         0.5   0.5  1  1}
        {MEN       pfet_01v8         10    0.5  1  1}
        {MOFF      nfet_g5v0d10v5    1     1    1  1}
        {M8        nfet_g5v0d10v5    100   2    2  1}
        {{M1 M2}   nfet_g5v0d10v5    800   0.5  16 1}
        {{MC1 MC2} nfet_g5v0d10v5    20    0.5  1  1}
        {MCD       nfet_g5v0d10v5    1.75  1    1  1}
        {MNB       nfet_g5v0d10v5    10    2    1  1}
        {{MPB1 MPB2} pfet_g5v0d10v5  4     2    1  1}
        {{M3 M4}   pfet_g5v0d10v5    8     4    2  1}
        {M5        nfet_g5v0d10v5    50    2    1  1}
        {M6        pfet_g5v0d10v5    40    1    1  1}
        {M7        nfet_g5v0d10v5    400   2    8  1}
        {MZ        pfet_g5v0d10v5    1     8    1  1}
        {MR        pfet_g5v0d10v5    1     0.5  1  1}
        {{MRD MRS} nfet_g5v0d10v5    2     2    2  1}
        {{MD1 MD2} pfet_g5v0d10v5    4     1    1  1}
        {MP        pfet_g5v0d10v5    2000  0.5  100 1}
        {MPU       pfet_g5v0d10v5    4     0.5  1  1}
        {MLIN      nfet_01v8         1     0.15 1  1}
        {MLIP      pfet_01v8         2     0.15 1  1}
        {{MLNA MLNB} nfet_g5v0d10v5  3     0.5  1  1}
        {{MLPA MLPB} pfet_g5v0d10v5  1     1    1  1}
        {{MLY1 MLY2 MLY3} pfet_g5v0d10v5 0.42 20 1  1}
        {MLYN      nfet_g5v0d10v5    1     0.5  1  1}
        {MLK       nfet_g5v0d10v5    1     0.5  1  1}
        {{MSV MSF} pfet_g5v0d10v5    2     0.5  1  1}
        {MSG       pfet_g5v0d10v5    20    0.5  1  1}
        {MSZ       nfet_g5v0d10v5    1     1    1  1}
        {MBQ       nfet_g5v0d10v5    2     1    1  1}
        {MBN       nfet_g5v0d10v5    0.42  8    1  1}
        {{MBD MBP} pfet_g5v0d10v5    1     2    1  1}
        {MBR       pfet_g5v0d10v5    1     0.5  1  1}
        {MBI       nfet_g5v0d10v5    1     0.5  1  1}
        {MBJ       pfet_g5v0d10v5    1     0.5  1  1}
        {MBS       nfet_g5v0d10v5    2     1    1  1}
        {MBC       nfet_g5v0d10v5    100   2    4  1}
        {MQD       pfet_g5v0d10v5    2     0.5  1  1}
        {MQAH      nfet_g5v0d10v5    2     0.5  1  1}
        {{MQA1 MQA2 MQE1 MQE2} nfet_g5v0d10v5 100 0.5 4 1}
        {{MQAT MQET} nfet_g5v0d10v5  20    4    1  1}
        {{MQAV MQAW} pfet_01v8       8     4    2  1}
        {{MQEV MQEW} pfet_g5v0d10v5  8     4    2  1}
        {{MQAS MQES} nfet_g5v0d10v5  14    4    1  1}
        {{MQAZ MQEZ} nfet_g5v0d10v5  1     1    1  1}
        {MQRN      nfet_g5v0d10v5    3     2    1  1}
        {{MQRD MQRW} pfet_g5v0d10v5  1     2    2  1}
        {MQRU      pfet_g5v0d10v5    1     0.5  1  1}
        {{MQRA MQRE MQRK MQIN} nfet_g5v0d10v5 1 0.5 1 1}
        {MQIP      pfet_g5v0d10v5    2     0.5  1  1}
        {RB        res_high_po_0p35  -     50   -  4}
        {RZ        res_high_po_0p35  -     100  -  28}
        {R2        res_high_po_0p35  -     10   -  16}
        {R1        res_high_po_0p35  -     10   -  16}
        {RL        res_high_po_0p35  -     13   -  3}
        {CC        cap_mim_m3_1      30    30   -  17}
        {{RSS RSF} res_high_po_0p35  -     100  -  11}
        {{CSS CSF} cap_mim_m3_1      30    30   -  8}
        {RQA1      res_high_po_0p35  -     100  -  23}
        {RQA2      res_high_po_0p35  -     100  -  17}
        {RQAH      res_high_po_0p35  -     100  -  4}
        {RQE1      res_high_po_0p35  -     200  -  2}
        {RQE2      res_high_po_0p35  -     200  -  3}
        {CQK       cap_mim_m3_1      30    30   -  2}
        {RQK       res_high_po_0p35  -     100  -  10}
    }

    # ports are given as name, direction and side of the symbol. A part is a
    # device of the size table or an instance of a cell, with its nets.
    # The soft start puts matched RC sections on both inputs of the pair
    # (sref from VREF, sfb from fb), charged to VIN while ldo_por holds reset.
    # After release sfb decays toward fb, still at 0 until the pass gate has
    # left VIN, so for the first microseconds the pair is switched fully and
    # VOUT jumps ahead of 1.8 V (1 - exp(-t/RC)); from then on it follows
    # that exponential. MBS adds MBC to the tail while sref is a threshold
    # above VREF, so the first stage slews faster early in the ramp; at DC
    # sref is VREF and the boost is off.
    # In ldo_por, each fault node is pulled up by a mirror of the pair's VREF
    # side against a sink of 0.7 of the tail, so an unbiased detector rests
    # released: ngspice's source and gmin stepping then meet no fold of the
    # hysteresis. The VIN fault is raised from VDDL, so it holds at any VIN;
    # the VDDL fault from VIN, and it has no hysteresis because a second
    # fold made the operating point fail to converge at sf -40 C.
    # When EN rises, OFF's fall pulls kick through CQK below ground, and MQRK
    # (gate on RT) holds reset until RQK brings kick back up to RT, a few us
    # for the precharge. OFF stays at 0 while EN is high, so a step of VIN
    # does not fire it; a one-shot from ON did, and left a partial reset.
    # Both ends sit on RT, not VDDL: on VDDL the operating point failed at
    # ss -40 C, VDDL 1.98 V.
    # In ls, MLK holds OUT low whenever EN is low, with VDDL or without: y
    # follows VIN through the long MLY stack, and MLYN pulls it down only
    # while EN is high, so the stack's 0.3 uA flows only then.
    variable cells {
        ldo_bias {
            ports {VDDL inout left  EN in left  OFF in left  NB out right  GND inout right
                   RT out right}
            parts {
                MIP  {enb EN VDDL VDDL}
                MIN  {enb EN GND GND}
                MEN  {RT enb VDDL VDDL}
                RB   {RT NB GND}
                M8   {NB NB GND GND}
                MOFF {NB OFF GND GND}
            }
        }
        ls {
            ports {VIN inout left  VDDL inout left  EN in left  OUT out right
                   OUTB out right  GND inout left}
            parts {
                MLIN {enb EN GND GND}
                MLIP {enb EN VDDL VDDL}
                MLNA {OUTB EN GND GND}
                MLNB {OUT enb GND GND}
                MLPA {OUTB OUT VIN VIN}
                MLPB {OUT OUTB VIN VIN}
                MLY1 {y1 EN VIN VIN}
                MLY2 {y2 EN y1 VIN}
                MLY3 {y EN y2 VIN}
                MLYN {y EN GND GND}
                MLK  {OUT y GND GND}
            }
        }
        ldo_ota {
            ports {VIN inout left  GND inout left  INP in left  INN in left
                   OUT out right  A out right  NB in left  BOOST in left}
            parts {
                M1   {d1 INP s GND}
                M2   {d2 INN s GND}
                MC1  {a1 vc d1 GND}
                MC2  {A vc d2 GND}
                MCD  {vc vc s GND}
                MNB  {pb NB GND GND}
                MPB1 {pb pb VIN VIN}
                MPB2 {vc pb VIN VIN}
                M3   {a1 a1 VIN VIN}
                M4   {A a1 VIN VIN}
                M5   {s NB GND GND}
                M6   {OUT A VIN VIN}
                M7   {OUT NB GND GND}
                MBS  {s BOOST bs GND}
                MBC  {bs NB GND GND}
            }
        }
        ldo_comp {
            ports {VIN inout left  GND inout left  A inout left  ZG in left  G inout right}
            parts {
                RZ   {A c GND}
                MZ   {A ZG c VIN}
                CC   {G c}
            }
        }
        ldo_ss {
            ports {VIN inout left  GND inout left  VREF in left  FB inout left  NB in left
                   ON in left  RST in left  RSTB in left  G inout right  SREF out right
                   SFB out right  BOOST out right}
            parts {
                RSS  {VREF SREF GND}
                CSS  {SREF GND}
                RSF  {SFB FB GND}
                CSF  {SFB FB}
                MSV  {SREF RSTB VIN VIN}
                MSF  {SFB RSTB VIN VIN}
                MSG  {G RSTB VIN VIN}
                MSZ  {FB RST GND GND}
                MBQ  {bq SREF VREF GND}
                MBN  {bqn NB GND GND}
                MBD  {bqn bqn VIN VIN}
                MBP  {bq bqn VIN VIN}
                MBR  {bq ON VIN VIN}
                MBI  {BOOST bq GND GND}
                MBJ  {BOOST bq VIN VIN}
            }
        }
        ldo_por {
            ports {VIN inout left  VDDL inout left  VREF in left  NB in left  OFF in left
                   ON in left  RT in left  RST out right  RSTB out right  GND inout left}
            parts {
                MQD  {dt OFF VIN VIN}
                RQA1 {dt tv GND}
                RQA2 {tv th GND}
                RQAH {th GND GND}
                MQAH {th fa GND GND}
                RQE1 {RT te GND}
                RQE2 {te GND GND}
                MQA1 {VIN tv as GND}
                MQA2 {av VREF as GND}
                MQAT {as NB GND GND}
                MQAV {av av VDDL VDDL}
                MQAW {fa av VDDL VDDL}
                MQAS {fa NB GND GND}
                MQAZ {fa OFF GND GND}
                MQE1 {VIN te es GND}
                MQE2 {ev VREF es GND}
                MQET {es NB GND GND}
                MQEV {ev ev VIN VIN}
                MQEW {fe ev VIN VIN}
                MQES {fe NB GND GND}
                MQEZ {fe OFF GND GND}
                CQK  {OFF kick}
                RQK  {RT kick GND}
                MQRN {pr NB GND GND}
                MQRD {pr pr VIN VIN}
                MQRW {RSTB pr VIN VIN}
                MQRU {RSTB ON VIN VIN}
                MQRA {RSTB fa GND GND}
                MQRE {RSTB fe GND GND}
                MQRK {RSTB RT kick GND}
                MQIN {RST RSTB GND GND}
                MQIP {RST RSTB VIN VIN}
            }
        }
        ldo_zero {
            ports {VIN inout left  G in left  ZG out right  GND inout left}
            parts {
                MR  {rd G VIN VIN}
                MRD {rd rd GND GND}
                MRS {ZG rd GND GND}
                MD1 {zd zd VIN VIN}
                MD2 {ZG ZG zd VIN}
            }
        }
        ldo_div {
            ports {VSNS in left  VOUT inout left  FB out right  GND inout left}
            parts {
                R2 {VSNS FB GND}
                R1 {FB GND GND}
                RL {VOUT GND GND}
            }
        }
        ldo_pass {
            ports {VIN inout left  G in left  ON in left  VOUT out right}
            parts {
                MPU  {G ON VIN VIN}
                MP   {VOUT G VIN VIN}
            }
        }
        ldo {
            ports {VIN inout left  VOUT out right  VSNS in right  GND inout left
                   VREF in left  EN in left  VDDL inout left}
            parts {
                xls   {ls VIN VDDL EN on off GND}
                xbias {ldo_bias VDDL EN off nb GND rt}
                xpor  {ldo_por VIN VDDL VREF nb off on rt rst rstb GND}
                xss   {ldo_ss VIN GND VREF fb nb on rst rstb g sref sfb boost}
                xota  {ldo_ota VIN GND sref sfb g a nb boost}
                xcomp {ldo_comp VIN GND a zg g}
                xzero {ldo_zero VIN g zg GND}
                xdiv  {ldo_div VSNS VOUT fb GND}
                xpass {ldo_pass VIN g on VOUT}
            }
        }
    }

    # the MiM's first node is its top plate (capm, reached from metal 4) and
    # its second the metal 3 bottom plate, whose parasitic to what lies below
    # is several percent of Cc. CC puts the bottom plate on Rz's node, where
    # the loop sketch loses less phase margin at 0.1 mA and no load, the
    # binding loads, than with it on the pass gate; the layout must keep it.

    # pin positions of the kit symbols, in netlist order
    # the kit's resistor symbol netlists its bottom pin first, so resistors are
    # turned by 180 degrees to put the first node on top.
    variable pins {
        nfet_g5v0d10v5   {20 -30  -20 0  20 30  20 0}
        pfet_g5v0d10v5   {20 30  -20 0  20 -30  20 0}
        nfet_01v8        {20 -30  -20 0  20 30  20 0}
        pfet_01v8        {20 30  -20 0  20 -30  20 0}
        res_high_po_0p35 {0 -30  0 30  20 0}
        cap_mim_m3_1     {0 -30  0 30}
    }
    variable header "v {xschem version=3.4.7 file_version=1.2\n* generated by xschem/gen_ldo.tcl from its size table\n}"

    proc fail {msg} { return -code error "gen_ldo: $msg" }

    # device name to kind W L nf count
    proc table {} {
        variable sizes
        set columns [lindex $sizes 0]
        set out [dict create]
        foreach row [lrange $sizes 1 end] {
            set d [dict create]
            foreach c [lrange $columns 1 end] v [lrange $row 1 end] { dict set d $c $v }
            foreach name [lindex $row 0] { dict set out $name $d }
        }
        return $out
    }

    # kit devices of a part as name, kind, nets and attributes
    # segments and units are numbered after the part, with an underscore
    # after a name that ends in a digit (R2_1, CC1).
    proc expand {name nets} {
        set d [dict get [table] $name]
        dict with d {}
        set model "model=$kind spiceprefix=X"
        switch -glob -- $kind {
            *fet_* {
                return [list [list $name $kind $nets "W=$W L=$L nf=$nf mult=1 $model"]]
            }
            res_* {
                set sep [expr {[string is digit [string index $name end]] ? "_" : ""}]
                lassign $nets from to body
                set out {}
                set node $from
                for {set i 1} {$i <= $count} {incr i} {
                    set next [expr {$i == $count ? $to : "[string tolower $name]$sep$i"}]
                    lappend out [list $name$sep$i $kind [list $node $next $body] "L=$L mult=1 $model"]
                    set node $next
                }
                return $out
            }
            cap_* {
                set out {}
                for {set i 1} {$i <= $count} {incr i} {
                    lappend out [list $name$i $kind $nets "W=$W L=$L MF=1 $model"]
                }
                return $out
            }
        }
        fail "$name: unknown kind $kind"
    }

    # pins of an own symbol: name, direction, x, y
    proc sympins {cell} {
        variable cells
        set out {}
        set row [dict create left 0 right 0]
        foreach {port dir side} [dict get $cells $cell ports] {
            set x [expr {$side eq "left" ? -80 : 80}]
            lappend out [list $port $dir $x [expr {20 * [dict get $row $side]}]]
            dict incr row $side
        }
        return $out
    }

    proc symbol {cell} {
        variable header
        set rows 0
        foreach pin [sympins $cell] { set rows [expr {max($rows, [lindex $pin 3] / 20 + 1)}] }
        set bottom [expr {20 * $rows}]
        set lines [list $header "G {}" "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
                       "V {}" "S {}" "E {}"]
        foreach {x1 y1 x2 y2} [list -60 -20 60 -20  60 -20 60 $bottom  60 $bottom -60 $bottom  -60 $bottom -60 -20] {
            lappend lines "L 4 $x1 $y1 $x2 $y2 {}"
        }
        foreach pin [sympins $cell] {
            lassign $pin port dir x y
            set inner [expr {$x < 0 ? -60 : 60}]
            lappend lines "L 4 $x $y $inner $y {}"
            lappend lines [format "B 5 %g %g %g %g {name=%s dir=%s}" \
                               [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] $port $dir]
            set flip [expr {$x < 0 ? 0 : 1}]
            lappend lines "T {$port} [expr {$x < 0 ? -55 : 55}] [expr {$y - 6}] 0 $flip 0.2 0.2 {}"
        }
        lappend lines "T {@symname} -55 [expr {$bottom + 5}] 0 0 0.25 0.25 {}"
        lappend lines "T {@name} -55 -45 0 0 0.25 0.25 {}"
        return [join $lines \n]\n
    }

    proc schematic {cell} {
        variable cells
        variable pins
        variable header
        set lines [list $header "G {}" "K {}" "V {}" "S {}" "E {}"]
        set labels 0

        # ports
        set i 0
        foreach {port dir side} [dict get $cells $cell ports] {
            incr i
            lappend lines "C {[dict get {in ipin out opin inout iopin} $dir].sym} -300 [expr {40 * ($i - 1)}] 0 0 {name=p$i lab=$port}"
        }

        # parts, four to a row, chains and arrays stacked
        set column 0
        set top 0
        set bottom 0
        foreach {name nets} [dict get $cells $cell parts] {
            if {$column == 4} {
                set column 0
                set top [expr {$bottom + 200}]
            }
            set x [expr {120 + 280 * $column}]
            incr column
            set y $top
            if {[dict exists $cells [lindex $nets 0]]} {
                set sub [lindex $nets 0]
                set nets [lrange $nets 1 end]
                set places [sympins $sub]
                if {[llength $nets] != [llength $places]} { fail "$cell: $name has [llength $nets] nets for [llength $places] pins of $sub" }
                lappend lines "C {$sub.sym} $x $y 0 0 {name=$name}"
                foreach net $nets place $places {
                    lassign $place port dir px py
                    lappend lines [label [expr {$x + $px}] [expr {$y + $py}] $net [incr labels] $x]
                }
                set bottom [expr {max($bottom, $y + 20 * [llength $places])}]
                continue
            }
            foreach device [expand $name $nets] {
                lassign $device instance kind nodes attributes
                set rot [expr {[string match res_* $kind] ? 2 : 0}]
                lappend lines "C {sky130_fd_pr/$kind.sym} $x $y $rot 0 {name=$instance $attributes}"
                set places [dict get $pins $kind]
                if {2 * [llength $nodes] != [llength $places]} { fail "$cell: $instance has [llength $nodes] nets for a $kind" }
                foreach net $nodes {px py} $places {
                    lappend lines [label [expr {$x + $px}] [expr {$y + $py}] $net [incr labels] $x]
                }
                set bottom [expr {max($bottom, $y)}]
                incr y 100
            }
        }
        return [join $lines \n]\n
    }

    # a net label whose text runs away from the part
    proc label {x y net n origin} {
        set flip [expr {$x < $origin ? 0 : 1}]
        return "C {lab_pin.sym} $x $y 0 $flip {name=l$n lab=$net}"
    }

    proc main {argv} {
        variable cells
        if {[llength $argv] > 1} { fail "usage: tclsh xschem/gen_ldo.tcl ?DIR?" }
        set dir [lindex $argv 0]
        if {$dir eq ""} { set dir [file dirname [file normalize [info script]]] }
        file mkdir $dir
        foreach cell [dict keys $cells] {
            foreach {ext text} [list sch [schematic $cell] sym [symbol $cell]] {
                set f [open [file join $dir $cell.$ext] w]
                puts -nonewline $f $text
                close $f
            }
        }
        puts "gen_ldo: wrote [llength [dict keys $cells]] schematics and symbols to $dir"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ldo::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
    exit 0
}
