# Draw every primitive sample listed in tests/cases/prims/ (mos.txt,
# ccpair.txt, mirror.txt) into build/:
#   build/mag/prim_<prim>_<name>.mag and build/netlist/prim_<prim>_<name>.spice
# Run from the project root in headless Magic with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/prims.tcl </dev/null
# Environment (for tests): LEMGEN_SAMPLES, the folder of sample tables
# (default tests/cases/prims); LEMGEN_OUT, the output folder (default build).
# Every sample is checked before the first is drawn: one bad row stops the
# build with its message, exit status 1, and nothing is written.

lappend auto_path [file join [pwd] lemgen]

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

# Read a sample table: lines starting with # are comments; the columns are
# named by the comment line that starts with "# name".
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
