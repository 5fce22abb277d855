proc runbuild {dir} {
    set out [file join $::root build test_build_out]
    file delete -force $out
    set ::env(LEMGEN_SAMPLES) $dir
    set ::env(LEMGEN_OUT) $out
    lassign [runcmd magic -dnull -noconsole -rcfile $::magicrc layout/prims.tcl] status msg
    unset ::env(LEMGEN_SAMPLES) ::env(LEMGEN_OUT)
    regexp -line {lemgen build failed: (.*)$} $msg -> why
    if {![info exists why]} { set why "" }
    return [list $status [file exists $out] $why]
}
foreach {case want} {
    bad_width  {1 0 {*bad_width/mos.txt:6: lemgen mos: parameter w = 415 nm is below the minimum 420 nm*}}
    garbled    {1 0 {*garbled/mos.txt:5: expected 7 fields*}}
    duplicate  {1 0 {*duplicate/mos.txt:6: sample name twice is used twice*}}
    noheader   {1 0 {*noheader/mos.txt:3: no '# name ...' header*}}
    missing    {1 0 {*couldn't open*}}
} {
    test build-$case "sample table case $case stops the build and writes nothing" -body {
        runbuild [file join $::testdir cases samples_bad $case]
    } -match glob -result $want
}
