lappend auto_path [file join $::root lemgen]
package require lemgen

set ::magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# run a Tcl script in headless Magic with the kit's magicrc and lemgen on the
# path; returns {exit-status output}.
proc magicrun {script} {
    set tmp [tcltest::makeFile "lappend auto_path [list [file join $::root lemgen]]\n$script\n" \
                 magicrun_[clock clicks].tcl [tcltest::temporaryDirectory]]
    set rc [catch {exec magic -dnull -noconsole -rcfile $::magicrc $tmp </dev/null 2>@1} out opts]
    set status 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set status [lindex $ec 2] } else { set status -1 }
    }
    file delete $tmp
    return [list $status $out]
}

# the error message of a script, or "no error"
proc errof {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

# read a SPICE file: list of device lines {name nets... model params} of X
# instances, continuation lines joined.
proc spicedevs {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set text [string map [list "\n+" " "] $text]
    set devs {}
    foreach line [split $text \n] {
        if {[string match -nocase x* $line]} { lappend devs $line }
    }
    return $devs
}

# rows of a sample table (tests/cases/prims/*.txt) as dicts named by its
# '# name ...' header.
proc sampletable {path} {
    set f [open $path]
    set cols {}
    set rows {}
    while {[gets $f line] >= 0} {
        set line [string trim $line]
        if {[regexp {^#\s*name\s} $line]} { set cols [lrange $line 1 end]; continue }
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set row {}
        foreach c $cols v $line { dict set row $c $v }
        lappend rows $row
    }
    close $f
    return $rows
}

# run a command; returns {exit-status output}, stderr joined to stdout
proc runcmd {args} {
    set rc [catch {exec {*}$args </dev/null 2>@1} out opts]
    set status 0
    if {$rc} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $status $out]
}

# the run logs of `signoff sim CONFIG BENCH --corner tt_27 ARGS` as a dict
# of run folder to log text. signoff sim exits 1 when a row is missed, which
# still leaves every run's log; the caller reads the figures it needs.
proc simlogs {config bench args} {
    lassign [runcmd signoff sim $config $bench --corner tt_27 {*}$args] status out
    if {$status ni {0 1} || [string match "SIGNOFF ERROR*" [lindex [split $out \n] end]]} {
        error "signoff sim $bench: [lindex [split $out \n] end]"
    }
    set name [file rootname [file tail $config]]
    set logs [dict create]
    foreach log [glob -nocomplain build/signoff/$name.sim.$bench/spec/$bench/tt_27*/run.log] {
        set f [open $log]
        dict set logs [file tail [file dirname $log]] [read $f]
        close $f
    }
    if {![dict size $logs]} { error "signoff sim $bench: no run log" }
    return $logs
}

# least spacing between pieces of one layer that do not touch, rectangles
# that touch or overlap being one piece
proc spacing {shapes layer} {
    set rects [lsearch -all -inline -index 0 $shapes $layer]
    set n [llength $rects]
    set parent {}
    for {set i 0} {$i < $n} {incr i} { lappend parent $i }
    set gaps {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] - a0 b0 a1 b1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] - c0 d0 c1 d1
            set dx [expr {max($c0 - $a1, $a0 - $c1, 0)}]
            set dy [expr {max($d0 - $b1, $b0 - $d1, 0)}]
            if {$dx == 0 && $dy == 0} {
                set ri $i; while {[lindex $parent $ri] != $ri} { set ri [lindex $parent $ri] }
                set rj $j; while {[lindex $parent $rj] != $rj} { set rj [lindex $parent $rj] }
                lset parent $ri $rj
                continue
            }
            set d [expr {($dx > 0 && $dy > 0) ? sqrt($dx * $dx + $dy * $dy) : max($dx, $dy)}]
            if {$d < 1000} { lappend gaps [list $i $j $d] }
        }
    }
    set least {}
    foreach gap $gaps {
        lassign $gap i j d
        while {[lindex $parent $i] != $i} { set i [lindex $parent $i] }
        while {[lindex $parent $j] != $j} { set j [lindex $parent $j] }
        if {$i == $j} continue
        if {$least eq {} || $d < $least} { set least $d }
    }
    return $least
}
