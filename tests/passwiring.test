# wiring of the pass part: the drop that I x R of its extracted wiring gives,
# against the extracted part's bench at tt 27 C
proc wiringrun {args} { runcmd python3 tools/pass_wiring.py {*}$args }

set passrc [catch {exec signoff extract signoff/ldo_parts.toml ldo_pass 2>@1} passmsg]
test passwiring-extract "signoff extract writes the pass part's netlist" -body {
    set passrc
} -result 0

test passwiring-hand "I x R of the extracted wiring and the extracted part's bench agree within a factor of 1.5" -body {
    lassign [wiringrun build/extracted/ldo_pass.spice] status out
    if {$status || ![regexp -line {^pass_wiring: drop ([0-9.]+) mV$} $out -> hand]} { return "no drop: $out" }
    set logs [simlogs signoff/ldo_parts.toml pass]
    if {![regexp -line {^wiring_mv = (\S+)$} [lindex [dict values $logs] 0] -> simulated]} { return "no wiring_mv" }
    puts [format "passwiring: at 20 mA, I x R %.2f mV (fingers sharing equally), bench %.2f mV" $hand $simulated]
    expr {$hand / $simulated < 1.5 && $simulated / $hand < 1.5}
} -result 1

test passwiring-current "the drop scales with the current" -body {
    set a [lindex [wiringrun build/extracted/ldo_pass.spice 0.02] 1]
    set b [lindex [wiringrun build/extracted/ldo_pass.spice 0.01] 1]
    regexp -line {drop ([0-9.]+) mV$} $a -> da
    regexp -line {drop ([0-9.]+) mV$} $b -> db
    expr {abs($da - 2 * $db) < 0.02}
} -result 1

set cases [file join [tcltest::temporaryDirectory] passwiring]
file mkdir $cases
set f [open build/extracted/ldo_pass.spice]; set text [read $f]; close $f
set f [open $cases/garbled.spice w]
puts -nonewline $f [regsub -line {^(Rw\S+ \S+ \S+) \S+$} $text {\1 ohms}]
close $f
set f [open $cases/nores.spice w]
puts -nonewline $f [regsub -all -line {^R.*$} $text {}]
close $f
foreach {case arguments want} [list \
    missing   [list $cases/no_such.spice]               {*no_such.spice: No such file or directory} \
    garbled   [list $cases/garbled.spice]               {*unparsed resistor line*} \
    schematic [list build/netlist/ldo.spice]            {*no finger of the pass device*} \
    nores     [list $cases/nores.spice]                 {*not an R+C extraction} \
    current   [list build/extracted/ldo_pass.spice -1]  {*current -1.0 A is not positive} \
    noargs    {}                                        {usage: python3*} \
] {
    test passwiring-cannot-$case "$case: exit 2" -body {
        lassign [wiringrun {*}$arguments] status out
        list $status [lindex [split $out \n] 0]
    } -match glob -result [list 2 $want]
}

# signoff's extraction writes each wire as a plain resistor, so the bench reads
# the same wiring at every temperature. Scaled by the kit's tc1 of met3 and
# met4 (the greatest of the metals the current passes, from 30 C), the drop at
# 125 C must still be within the project's 20 mV. It is not: a listed miss,
# and the tool: row ldo_parts:spec:pass_wiring.
proc kittc1 {name} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_resistors.spice]
    set f [open $path]; set text [read $f]; close $f
    if {![regexp -line "^\\.param\\s+tc1$name\\s*=\\s*(\\S+)" $text -> tc1]} { error "no tc1 of $name in $path" }
    return $tc1
}
proc hotdrop {mv tc1 temp} { expr {$mv * (1 + $tc1 * ($temp - 30))} }
test passwiring-hot-scale "the scaling: 10 mV at 30 C is 10 mV, at 130 C with tc1 3e-3 it is 13 mV" -body {
    list [hotdrop 10 3e-3 30] [format %.3f [hotdrop 10 3e-3 130]]
} -result {10.0 13.000}
test passwiring-hot-missing "a model name that the kit does not hold fails" -body {
    errof {kittc1 sky130_fd_pr__res_generic_nokit}
} -match glob -result {no tc1 of sky130_fd_pr__res_generic_nokit in *}
test passwiring-hot "the drop at 125 C, scaled by the kit's tc1 of met3, is within 20 mV" -body {
    lassign [runcmd signoff sim signoff/ldo_parts.toml pass --corner sf_125] status out
    set logs [glob -nocomplain build/signoff/ldo_parts.sim.pass/spec/pass/sf_125*/run.log]
    if {[llength $logs] != 1} { return "no run log at sf 125 C: $out" }
    set f [open [lindex $logs 0]]; set log [read $f]; close $f
    if {![regexp -line {^wiring_mv = (\S+)$} $log -> cold]} { return "no wiring_mv" }
    set hot [hotdrop $cold [kittc1 sky130_fd_pr__res_generic_m3] 125]
    puts [format "passwiring: sf 125 C, %.2f mV on the extraction, %.2f mV with the kit's tc1 of met3" $cold $hot]
    expr {$hot <= 20}
} -result 1
