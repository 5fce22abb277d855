proc crossrun {args} { runcmd tclsh tools/ls_crossings.tcl {*}$args }

test ls-crossings "the shifter flips both ways at the sixteen crossings" -body {
    lassign [crossrun build/netlist/ls.spice -dir build/tests/ls_crossings] status out
    list $status [regexp -all {: high_frac \S+ low_frac \S+ met} $out]
} -result {0 16}
test ls-crossings-noflip "a shifter that never flips fails at every crossing" -body {
    lassign [crossrun tests/cases/ls/noflip.spice -dir build/tests/ls_noflip] status out
    list $status [regexp -all {NOT MET} $out]
} -result {1 16}
test ls-crossings-nofrac "a bench that prints no fractions cannot run" -body {
    crossrun build/netlist/ls.spice -bench tests/cases/ls/bench_nofrac.sp -dir build/tests/ls_nofrac
} -match glob -result {2 {ls_crossings: no high_frac at ss_m40, res and cap low, VIN 3.0 V, VDDL 1.62 V}}
test ls-crossings-missing "a missing netlist cannot run" -body {
    crossrun tests/cases/ls/no_such.spice
} -match glob -result {2 {ls_crossings: netlist tests/cases/ls/no_such.spice: cannot be read}}

# wiring capacitance by net
proc wiring {args} { runcmd tclsh tools/ls_wiring.tcl {*}$args }
test ls-wiring-sums "sums by net, pieces joined, a capacitor within one net left out, node 0 as GND" -body {
    wiring tests/cases/ls/wiring_small.spice
} -result {0 {net GND: 1.500 fF (OUT 1.000, enb 0.500)
net OUT: 3.500 fF (GND 1.000, OUTB 2.500)
net OUTB: 2.500 fF (OUT 2.500)
net enb: 0.500 fF (GND 0.500)}}
test ls-wiring-garbled "a capacitor value that is no number cannot be read" -body {
    wiring tests/cases/ls/wiring_garbled.spice
} -result {2 {ls_wiring: tests/cases/ls/wiring_garbled.spice:3: '1x' is not a value in: C1 OUT GND 1x}}
test ls-wiring-none "a netlist with no capacitor cannot be read" -body {
    wiring tests/cases/ls/wiring_none.spice
} -result {2 {ls_wiring: tests/cases/ls/wiring_none.spice: no capacitor}}
test ls-wiring-net "a named net with no capacitor cannot be summed" -body {
    wiring tests/cases/ls/wiring_small.spice -nets {OUT y}
} -result {2 {ls_wiring: net y has no capacitor in tests/cases/ls/wiring_small.spice}}
test ls-wiring-missing "a missing netlist or an unknown option cannot run" -body {
    list [lindex [wiring tests/cases/ls/no_such.spice] 0] [lindex [wiring tests/cases/ls/wiring_small.spice -net OUT] 0]
} -result {2 2}

# 50 fF on OUT inside ls against the bench's own load raised by 50 fF
set wiringruns [wiring tests/cases/ls/wiring_out50.spice -nets OUT -schematic build/netlist/ls.spice \
                    -dir build/tests/ls_wiring]
set f [open build/bench/flip.sp]
set text [string map {"COUT OUT 0 50f" "COUT OUT 0 100f"} [read $f]]
close $f
file mkdir build/tests/ls_wiring_bench
set f [open build/tests/ls_wiring_bench/flip100.sp w]
puts -nonewline $f $text
close $f
set benchruns [wiring tests/cases/ls/wiring_out50.spice -nets OUT -schematic build/netlist/ls.spice \
                   -bench build/tests/ls_wiring_bench/flip100.sp -dir build/tests/ls_wiring_bench]
proc wiringdelays {out run} {
    if {![regexp -line "^run $run at tt_27, VIN 4.3 V: t_up_ns (\\S+) t_down_ns (\\S+)\$" $out -> up down]} {
        return {}
    }
    return [list $up $down]
}
test ls-wiring-runs "the runs as they are, with OUT's wiring and with all, each print both delays" -body {
    lassign $wiringruns status out
    list $status [llength [wiringdelays $out none]] [llength [wiringdelays $out OUT]] [llength [wiringdelays $out all]]
} -result {0 2 2 2}
test ls-wiring-second "50 fF added on OUT inside ls gives the delays of the bench's 100 fF load, within 1 %" -body {
    lassign [wiringdelays [lindex $wiringruns 1] OUT] up down
    lassign [wiringdelays [lindex $benchruns 1] none] benchup benchdown
    list [expr {abs($up / $benchup - 1) < 0.01}] [expr {abs($down / $benchdown - 1) < 0.01}] \
         [expr {$up > [lindex [wiringdelays [lindex $wiringruns 1] none] 0]}]
} -result {1 1 1}
