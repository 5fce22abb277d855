# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/prims.tcl </dev/null
# LEMGEN_SAMPLES and LEMGEN_OUT override tests/cases/prims and build

lappend auto_path [file join [pwd] lemgen]

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

# sample table, columns named by its '# name' line
proc read_samples {path} {
    set f [open $path]
    set cols {}
    set rows {}
    set n 0
    while {[gets $f line] >= 0} {
        incr n
        set line [string trim $line]
        if {[regexp {^#\s*name\s} $line]} {
            set cols [lrange $line 1 end]
            continue
        }
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![llength $cols]} { error "$path:$n: no '# name ...' header before the first sample" }
        if {[catch {llength $line} nf] || $nf != [llength $cols]} {
            error "$path:$n: expected [llength $cols] fields ($cols), got: $line"
        }
        set row [dict create]
        foreach c $cols v $line { dict set row $c $v }
        lappend rows $n $row
    }
    close $f
    if {![llength $rows]} { error "$path: no samples" }
    return $rows
}

set status [catch {
    package require lemgen
    set dir [env_or LEMGEN_SAMPLES tests/cases/prims]
    set out [file normalize [env_or LEMGEN_OUT build]]
    set todo {}
    set seen {}
    foreach prim {mos ccpair mirror resarray caparray} {
        set path [file join $dir $prim.txt]
        foreach {n row} [read_samples $path] {
            set cell prim_${prim}_[dict get $row name]
            if {$cell in $seen} { error "$path:$n: sample name [dict get $row name] is used twice" }
            lappend seen $cell
            dict unset row name
            if {[catch {lemgen::sample::plan $cell $row $prim} err]} {
                error "$path:$n: $err"
            }
            lappend todo $prim $cell $row
        }
    }
    foreach {prim cell row} $todo {
        lemgen::sample::draw $prim $cell $out $row
        puts "lemgen: drew $cell"
    }
} err]
if {$status} {
    puts stderr "lemgen build failed: $err"
    exit 1
}
exit 0
