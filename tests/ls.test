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
} -match glob -result {2 {ls_crossings: no high_frac or low_frac at ss_m40*}}
test ls-crossings-missing "a missing netlist cannot run" -body {
    crossrun tests/cases/ls/no_such.spice
} -match glob -result {2 {ls_crossings: netlist tests/cases/ls/no_such.spice: cannot be read}}
