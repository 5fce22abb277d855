lappend auto_path [file join [pwd] lemgen]

namespace eval ls {
    # the latch sits at the right end, by the output ports and next to the
    # inverter that drives MLNB, to keep OUT, OUTB and enb short
    variable floorplan {
        top    {MLY1 MLY2}
        bottom {MLY3 MLYN MLK MLIN MLIP MLNB MLNA MLPA MLPB}
    }
}

# um to whole nm, on the grid
proc ls::nm {um what} {
    set v [expr {round($um * 1000.0)}]
    if {abs($v - $um * 1000.0) > 1e-6} { error "$what = $um um is not a whole number of nm" }
    return $v
}

# rows of units from the netlist: {ports sides rows}
proc ls::units {netlist} {
    variable floorplan
    lassign [lemgen::netlist::read $netlist ls] ports dirs devices
    dict for {name d} $devices {
        if {[dict get $d type] ne "mos"} { error "$name of the netlist is no transistor" }
    }
    set placed [concat [dict get $floorplan top] [dict get $floorplan bottom]]
    foreach name $placed {
        if {![dict exists $devices $name]} { error "floorplan names $name, which the netlist does not hold" }
    }
    foreach name [dict keys $devices] {
        set n [llength [lsearch -all -exact $placed $name]]
        if {$n != 1} { error "$name of the netlist is placed $n times by the floorplan" }
    }

    # each transistor in its own ring, from the netlist's sizes
    set rows [dict create]
    foreach row {top bottom} {
        set units {}
        foreach name [dict get $floorplan $row] {
            set d [dict get $devices $name]
            set nf [dict get $d nf]
            set wtotal [nm [dict get $d W] "$name W"]
            if {$wtotal % $nf} { error "$name: W = [dict get $d W] um does not divide into $nf fingers" }
            set mos [list kind [dict get $d kind] w [expr {$wtotal / $nf}] \
                         l [nm [dict get $d L] "$name L"] nf $nf dummies 1 name $name]
            lappend units [lemgen::unit::shapes [list mos $mos nets [dict get $d nets]]]
        }
        dict set rows $row $units
    }

    # outputs leave on the right, the rest on the left
    set sides {}
    foreach port $ports {
        set dir B
        if {[dict exists $dirs $port]} { set dir [dict get $dirs $port] }
        lappend sides $port [expr {$dir eq "O" ? "right" : "left"}]
    }
    return [list $ports $sides $rows]
}

# sourced by a test for its procs alone
if {[info exists ::ls_procs_only]} return

# LS_NETLIST and LS_OUT, for tests
proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

set status [catch {
    package require lemgen
    # Magic's interpreter has no clock command
    set started [exec date +%s%3N]
    set netlist [env_or LS_NETLIST build/netlist/ls.spice]
    set out [file normalize [env_or LS_OUT build/mag]]
    lassign [ls::units $netlist] ports sides rows

    if {[magic::cellname list exists ls] ne "0"} { error "cell ls exists already in this session" }
    magic::cellname create ls
    magic::load ls
    set plan [lemgen::channel::draw [list top [dict get $rows top] bottom [dict get $rows bottom] ports $sides]]
    file mkdir $out
    magic::save [file join $out ls.mag]
    lassign [dict get $plan bbox] x0 y0 x1 y1
    set count [expr {[llength [dict get $rows top]] + [llength [dict get $rows bottom]]}]
    puts [format "ls: drew %d transistors, %.2f x %.2f um, in %d ms" $count \
              [expr {($x1 - $x0) / 1000.0}] [expr {($y1 - $y0) / 1000.0}] [expr {[exec date +%s%3N] - $started}]]
} err]
if {$status} {
    puts stderr "ls layout failed: $err"
    exit 1
}
exit 0
