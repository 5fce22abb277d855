# wiring capacitance of the regulator's parts on the loop sketch's elements
# (tools/wiring_caps.py), on made-up extractions whose sums are worked out
# by hand in the comments below
proc capsrun {args} { runcmd python3 tools/wiring_caps.py {*}$args }

set good tests/cases/wiringcaps/good
# by hand, from the made-up files:
#   ca  = ota 1 (A to GND) + 2 (A to OUT, a to g) + comp 3 (A to c)       =  6 fF
#   cg  = ota 4 (OUT to VIN) + comp 20 + pass 30 + ss 0.25 + zero 0.5     = 54.75 fF
#   cmp = pass 7 (G to VOUT)                                              =  7 fF
#   cc  = comp 10 (c to G)                                                = 10 fF
#   cbp = comp 100 (c to GND)                                             = 100 fF
#   ota's 8 fF between two pieces of A is on one net and is left out
test wiringcaps-hand "the made-up parts give the sums worked out by hand" -body {
    capsrun $good
} -result {0 {ca 6e-15 cg 5.475e-14 cmp 7e-15 cc 1e-14 cbp 1e-13}}

set cases [file join [tcltest::temporaryDirectory] wiringcaps]
proc capscase {name edit} {
    set dir [file join $::cases $name]
    file delete -force $dir
    file mkdir $dir
    foreach path [glob $::good/*.spice] { file copy $path $dir }
    uplevel 1 [list set dir $dir]
    uplevel 1 $edit
    return $dir
}
proc rewrite {path from to} {
    set f [open $path]; set text [read $f]; close $f
    set f [open $path w]; puts -nonewline $f [regsub -all -line $from $text $to]; close $f
}

# the greatest element: the same 5 fF put on node a in one file and on the gate
# in the other, in both orders, moves the sums where it was put
test wiringcaps-order-a "5 fF more on A moves ca only" -body {
    set dir [capscase morea { rewrite $dir/ldo_ota.spice {^(C0 \S+ GND) 1e-15$} {\1 6e-15} }]
    capsrun $dir
} -result {0 {ca 1.1e-14 cg 5.475e-14 cmp 7e-15 cc 1e-14 cbp 1e-13}}
test wiringcaps-order-g "5 fF more on G moves cg only" -body {
    set dir [capscase moreg { rewrite $dir/ldo_comp.spice {^(C3 \S+ GND) 20e-15$} {\1 25e-15} }]
    capsrun $dir
} -result {0 {ca 6e-15 cg 5.975e-14 cmp 7e-15 cc 1e-14 cbp 1e-13}}

foreach {case edit want} {
    missing  { file delete $dir/ldo_ss.spice }                                   {*ldo_ss.spice: No such file or directory}
    garbled  { rewrite $dir/ldo_comp.spice {^(C1 \S+ \S+) 10e-15$} {\1 10fF} }   {*unparsed capacitor line 'C1 *}
    nocap    { rewrite $dir/ldo_zero.spice {^C0 .*$} {} }                        {*ldo_zero.spice: no capacitor}
    nonode   { rewrite $dir/ldo_comp.spice {c__label0xn1} {x__label0xn1} } {*ldo_comp.spice: no capacitance on c}
} {
    test wiringcaps-cannot-$case "$case: exit 2" -body {
        set dir [capscase $case $edit]
        lassign [capsrun $dir] status out
        list $status $out
    } -match glob -result [list 2 "wiring_caps: cannot run: $want"]
}
test wiringcaps-noargs "no folder: the usage, exit 2" -body {
    lassign [capsrun] status out
    list $status [lindex [split $out \n] 0]
} -match glob -result {2 {usage: python3 tools/wiring_caps.py*}}
