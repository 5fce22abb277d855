# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checker/gds.tcl </dev/null
# LEMGEN_MAG and LEMGEN_GDS override build/mag and build/gds

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

set status [catch {
    set magdir [file normalize [env_or LEMGEN_MAG build/mag]]
    set gdsdir [file normalize [env_or LEMGEN_GDS build/gds]]
    set cells [lsort [glob -nocomplain -directory $magdir *.mag]]
    if {![llength $cells]} { error "no .mag file in $magdir" }
    file mkdir $gdsdir
    addpath $magdir

    foreach path $cells {
        set cell [file rootname [file tail $path]]
        set out [file join $gdsdir $cell.gds]
        file delete $out
        load [file rootname $path]
        # Magic reports a failed write as a message, not an error, so the
        # file itself is the test
        gds write $out
        if {![file exists $out] || [file size $out] == 0} {
            error "writing $out failed"
        }
        puts "gds: wrote $out"
    }
} err]

if {$status} {
    puts "gds: $err"
    exit 1
}
exit 0
