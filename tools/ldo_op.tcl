#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval ldo_op {
    variable limit 0.05
    variable usage "usage: tclsh tools/ldo_op.tcl headroom NETLIST ?-dir RUNDIR? ?-limit VOLTS?
       tclsh tools/ldo_op.tcl check MARGINS ?-limit VOLTS?
       tclsh tools/ldo_op.tcl table NETLIST ?-dir RUNDIR?
       tclsh tools/ldo_op.tcl crossings NETLIST ?-dir RUNDIR? ?-bench DECK? ?-limits FILE?
Exit 0 when every held device keeps the limit (or every crossing meets the vout row),
1 when one does not, 2 when it cannot run."

    # devices that are not held to the saturation margin, by hierarchical path
    # (a pattern for a whole cell), and why
    variable exempt {
        xdut.xpass.xmp   "pass device: in triode at the dropout point by design; the dropout row holds it"
        xdut.xbias.xmen  "switch: on in triode while EN is high"
        xdut.xbias.xmip  "inverter: a logic gate"
        xdut.xbias.xmin  "inverter: a logic gate"
        xdut.xbias.xmoff "switch: off while EN is high"
        xdut.xcomp.xmz   "zero resistor: a MOS in triode with no DC current; the stb bench holds the loop"
        xdut.xzero.xmr   "replica of the pass device: in the pass device's state, triode at the dropout point"
        xdut.xpass.xmpu  "switch: the pass gate's pull-up, off while EN is high"
        xdut.xls.*       "level shifter: logic gates and a latch, each in one state or the other"
        xdut.xzero.xmrs  "zero drive: below VIN of about 2.9 V its sink leaves saturation by design and MZ turns off; the loop there is held by the low-VIN study of the design document"
        xdut.xss.xms?    "soft start: switches of the reset, off while released"
        xdut.xss.xmb?    "boost control: logic levels; the boost is off at DC"
        xdut.xota.xmb?   "boost: off at DC, where sref is at VREF"
        xdut.xpor.xmqd   "detector: switch of the VIN divider, on while EN is high"
        xdut.xpor.xmqah  "detector: hysteresis switch, off while released"
        xdut.xpor.xmq?z  "detector: switches, off while EN is high"
        xdut.xpor.xmq?s  "detector: sinks that hold a fault node at 0 while released"
        xdut.xpor.xmqr?  "detector: the reset line's pull-up and pull-downs, in one state or the other"
        xdut.xpor.xmqi?  "detector: inverter"
    }

    proc fail {msg} { return -code error -errorcode LDO_OP "ldo_op: $msg" }

    # subcircuits of a netlist: name -> {ports lines}
    proc subckts {path} {
        if {![file readable $path]} { fail "netlist $path: cannot be read" }
        set f [open $path]
        set text [string map [list "\n+" " "] [read $f]]
        close $f
        set out [dict create]
        set name ""
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
                dict set out $name [list $ports {}]
                continue
            }
            if {[regexp -nocase {^\.ends} $line]} { set name ""; continue }
            if {$name ne "" && [string match -nocase x* $line]} {
                dict set out $name [list [lindex [dict get $out $name] 0] \
                    [concat [lindex [dict get $out $name] 1] [list $line]]]
            }
        }
        return $out
    }

    # MOS devices under cell: {path name kind params}, path as ngspice names it
    proc devices {subs cell {prefix xdut}} {
        if {![dict exists $subs $cell]} { fail "no subcircuit $cell in the netlist" }
        set out {}
        foreach line [lindex [dict get $subs $cell] 1] {
            set words [regexp -all -inline {\S+} $line]
            set name [lindex $words 0]
            set model ""
            foreach w [lrange $words 1 end] {
                if {[string first = $w] >= 0} break
                set model $w
            }
            if {[regexp {^sky130_fd_pr__([np]fet_\w+)$} $model -> kind]} {
                set params {}
                foreach w $words {
                    if {[regexp -nocase {^(W|L|nf)=(\S+)$} $w -> key value]} {
                        dict set params [string tolower $key] $value
                    }
                }
                lappend out [list "$prefix.[string tolower $name]" $name $kind $params]
            } elseif {[dict exists $subs $model]} {
                lappend out {*}[devices $subs $model "$prefix.[string tolower $name]"]
            }
        }
        return $out
    }

    proc includes {corner {rc {}}} {
        if {[catch {corners::includes $corner $rc} lines]} { fail [string map {"corners: " ""} $lines] }
        return $lines
    }

    # one deck in a run folder; returns ngspice's output
    proc run {dir name text} {
        lassign [corners::run $dir $name.sp [list $text]] status out
        if {$status} { fail "ngspice failed on $name (see [file join $dir $name.log])" }
        return $out
    }

    proc deck {netlist corner vin iload devs} {
        set lines [concat [list "* operating point of ldo at $corner, VIN $vin V, $iload A"] [includes $corner]]
        lappend lines ".include [file normalize $netlist]" \
            "VIN vin 0 $vin" "VREF vref 0 0.9" "VDDL vddl 0 1.8" \
            "Xdut vin vout vout 0 vref vddl vddl ldo" "ILOAD vout 0 $iload" \
            ".control" "op" "echo \"node vout \$&v(vout)\""
        foreach d $devs {
            lassign $d path name kind
            set m "@m.$path.msky130_fd_pr__$kind"
            lappend lines "echo \"dev $path \$&${m}\[id\] \$&${m}\[vgs\] \$&${m}\[vds\] \$&${m}\[vdsat\] \$&${m}\[gm\]\""
        }
        lappend lines ".endc" ".end"
        return [join $lines \n]
    }

    # {vout {path {id vgs vds vdsat gm}}} of one run
    proc simulate {netlist corner vin iload dir} {
        set devs [devices [subckts $netlist] ldo]
        if {![llength $devs]} { fail "no MOS device under ldo in $netlist" }
        corners::rundir $dir
        set log [run $dir $corner [deck $netlist $corner $vin $iload $devs]]
        if {![regexp -line {^node vout (\S+)$} $log -> vout] || ![string is double -strict $vout]} {
            fail "no operating point at $corner (see [file join $dir $corner.log])"
        }
        set values [dict create]
        foreach d $devs {
            set path [lindex $d 0]
            if {![regexp -line "^dev [string map {. \\.} $path] (\\S+) (\\S+) (\\S+) (\\S+) (\\S+)\$" $log -> id vgs vds vdsat gm]} {
                fail "no operating point of $path at $corner"
            }
            foreach v [list $id $vgs $vds $vdsat $gm] {
                if {![string is double -strict $v]} { fail "$path at $corner: '$v' is not a number" }
            }
            dict set values $path [list $id $vgs $vds $vdsat $gm]
        }
        return [list $vout $values $devs]
    }

    # margin lines: margin CORNER PATH VOLTS
    proc hold {lines limit} {
        variable exempt
        set held 0
        set short {}
        set n 0
        foreach line [split $lines \n] {
            incr n
            if {[string trim $line] eq ""} continue
            if {![regexp {^margin (\S+) (\S+) (\S+)$} $line -> corner path value] ||
                ![string is double -strict $value] || [catch {expr {abs($value)}} size] || $size > 1e3} {
                fail "line $n is not 'margin CORNER DEVICE VOLTS' with a finite number: $line"
            }
            set held_here 1
            foreach pattern [dict keys $exempt] {
                if {[string match $pattern [string tolower $path]]} { set held_here 0 }
            }
            if {!$held_here} continue
            incr held
            if {$value < $limit - 1e-12} {
                lappend short [format "%s at %s: %.1f mV" $path $corner [expr {$value * 1000}]]
            }
        }
        if {!$held} { fail "no margin line to hold" }
        return [list $held $short]
    }

    proc headroom {netlist dir limit} {
        variable exempt
        set lines {}
        # hot as well as cold, because the cascodes' margin moves with the tail
        foreach corner {ss_m40 sf_m40 fs_m40 ss_125 sf_125 fs_125} {
            lassign [simulate $netlist $corner 2.0 0.02 $dir] vout values
            puts [format "ldo_op: %s, VIN 2.0 V, 20 mA: VOUT %.4f V" $corner $vout]
            dict for {path v} $values {
                lassign $v id vgs vds vdsat
                lappend lines [format "margin %s %s %.4f" $corner $path [expr {abs($vds) - abs($vdsat)}]]
            }
        }
        puts [join $lines \n]
        dict for {name why} $exempt { puts "ldo_op: $name not held: $why" }
        return [join $lines \n]
    }

    proc report {held short limit} {
        if {[llength $short]} {
            foreach s $short { puts [format "ldo_op: under %.0f mV: %s" [expr {$limit * 1000}] $s] }
            puts "ldo_op: [llength $short] of $held held margins under the limit: FAIL"
            return 1
        }
        puts [format "ldo_op: %d held margins, every one at %.0f mV or more: pass" $held [expr {$limit * 1000}]]
        return 0
    }

    proc table {netlist dir} {
        lassign [simulate $netlist tt_27 3.7 0.02 $dir] vout values devs
        set out [list "| device | kind | W (um) | L (um) | fingers | I_D (uA) | VGS (V) | VDS (V) | VDSAT (V) | gm (uS) |" \
                      "|---|---|---|---|---|---|---|---|---|---|"]
        foreach d $devs {
            lassign $d path name kind params
            lassign [dict get $values $path] id vgs vds vdsat gm
            set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
            lappend out [format "| %s | %s | %s | %s | %s | %.3f | %.3f | %.3f | %.3f | %.2f |" \
                [string range $path 5 end] $kind [dict get $params w] [dict get $params l] $nf \
                [expr {abs($id) * 1e6}] [expr {abs($vgs)}] [expr {abs($vds)}] [expr {abs($vdsat)}] [expr {$gm * 1e6}]]
        }
        puts [format "VOUT %.4f V at VIN 3.7 V, 20 mA, tt 27 C" $vout]
        puts [join $out \n]
    }

    # min and max of one row of a limits file
    proc rowlimits {path row} {
        if {![file readable $path]} { fail "limits file $path: cannot be read" }
        set f [open $path]
        set text [read $f]
        close $f
        foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
            set start [lindex $block 1]
            set next [string first "\n\[" $text $start]
            set body [string range $text $start [expr {$next < 0 ? "end" : $next}]]
            if {![regexp -line "^name = \"$row\"\$" $body]} continue
            if {![regexp -line {^min = (\S+)$} $body -> low] || ![regexp -line {^max = (\S+)$} $body -> high]
                || ![string is double -strict $low] || ![string is double -strict $high]} {
                fail "limits file $path: row $row has no numeric min and max"
            }
            return [list $low $high]
        }
        fail "limits file $path: no row $row"
    }

    # the vout bench at the crossings the corner list does not name:
    # transistors against the opposite resistor and capacitor corner
    proc crossings {netlist bench dir limits} {
        variable row [rowlimits $limits vout]
        if {[catch {corners::crossings $netlist $bench $dir iload=0.02 vout_v ldo_op::judge} bad]} {
            fail [string map {"corners: " ""} $bad]
        }
        return [expr {$bad > 0}]
    }

    proc judge {where vout} {
        variable row
        lassign $row low high
        set ok [expr {$vout >= $low && $vout <= $high}]
        puts [format "crossing %s: vout_v %.4f %s" $where $vout [expr {$ok ? "met" : "NOT MET"}]]
        return $ok
    }

    proc main {argv} {
        variable limit
        variable usage
        set args [lassign $argv mode target]
        set dir build/ldo_op
        set bench build/bench/vout.sp
        set limits signoff/ldo.limits.toml
        foreach {key value} $args {
            switch -- $key {
                -bench { set bench $value }
                -limits { set limits $value }
                -dir { set dir $value }
                -limit {
                    if {![string is double -strict $value]} { fail "-limit '$value' is not a number" }
                    set limit $value
                }
                default { fail "unknown option '$key'\n$usage" }
            }
        }
        switch -- $mode {
            headroom {
                set lines [headroom $target $dir $limit]
                lassign [hold $lines $limit] held short
                return [report $held $short $limit]
            }
            check {
                if {![file readable $target]} { fail "margins file $target: cannot be read" }
                set f [open $target]
                set lines [read $f]
                close $f
                lassign [hold $lines $limit] held short
                return [report $held $short $limit]
            }
            table {
                table $target $dir
                return 0
            }
            crossings {
                return [crossings $target $bench $dir $limits]
            }
            default { fail $usage }
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ldo_op::main $argv} status]} {
        puts $status
        exit 2
    }
    exit $status
}
