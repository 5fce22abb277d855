namespace eval lemgen::netlist {

    # um to whole nm
    proc nm {um what} {
        if {![string is double -strict $um] || [catch {expr {round($um * 1000.0)}} v]} {
            error "$what = '$um' is not a number"
        }
        if {abs($v - $um * 1000.0) > 1e-6} { error "$what = $um um is not a whole number of nm" }
        return $v
    }

    proc param {path name key params line} {
        if {![regexp "(?:^|\\s)$key=(\[0-9.eE+-\]+)(?:\\s|$)" $params -> value]} {
            error "$path: $name has no plain $key= in: $line"
        }
        return $value
    }

    # segments and units are numbered after their device: R2_1 R2_2, CC1 CC2
    proc base {name} {
        if {[regexp {^(.*[0-9])_([0-9]+)$} $name -> b i]} { return [list $b [scan $i %d]] }
        if {[regexp {^(.*[^0-9_])([0-9]+)$} $name -> b i]} { return [list $b [scan $i %d]] }
        return {}
    }

    # ports, pin directions and devices of one subcircuit of xschem's netlist:
    # transistors by name, resistor chains and MiM groups by their device name
    proc read {path cell} {
        set f [open $path]
        set text [string map [list "\n+" " "] [::read $f]]
        close $f
        set ports {}
        set dirs [dict create]
        set devices [dict create]
        set seen [dict create]
        set pieces [dict create]
        set inside 0
        set found 0
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
                set inside [expr {$name eq $cell}]
                if {$inside} { set ports $rest; set found 1 }
                continue
            }
            if {!$inside} continue
            if {[regexp -nocase {^\.ends} $line]} break
            if {[regexp {^\*\.PININFO\s+(.*)$} $line -> info]} {
                foreach item $info {
                    lassign [split $item :] port dir
                    dict set dirs $port $dir
                }
                continue
            }
            if {$line eq "" || [string index $line 0] eq "*"} continue
            foreach key {m mult} {
                if {[regexp -nocase "(?:^|\\s)$key\\s*=\\s*(\\S+)" $line -> value] && $value ne "1"} {
                    error "$path: [string range [lindex $line 0] 1 end] has $key = $value; repeat the instance instead"
                }
            }
            if {[regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet_\S+)\s+(.*)$} \
                     $line -> name d g s b kind params]} {
                set sizes [dict create]
                foreach key {L W nf} { dict set sizes $key [param $path $name $key $params $line] }
                if {![regexp {^[1-9][0-9]*$} [dict get $sizes nf]]} {
                    error "$path: $name has nf = [dict get $sizes nf], not a whole number of fingers"
                }
                dict set devices $name [dict create type mos kind $kind nets [list D $d G $g S $s B $b] {*}$sizes]
            } elseif {[regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(res_high_po_\S+)\s+(.*)$} \
                           $line -> name a b body kind params]} {
                lassign [base $name] group i
                if {$group eq ""} { error "$path: resistor segment $name has no number" }
                dict lappend pieces $group [list res $i $kind [list $a $b $body] [dict create L [param $path $name L $params $line]] $name]
            } elseif {[regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(cap_mim_\S+)\s+(.*)$} \
                           $line -> name top bottom kind params]} {
                lassign [base $name] group i
                if {$group eq ""} { error "$path: MiM unit $name has no number" }
                set sizes [dict create]
                foreach key {W L} { dict set sizes $key [param $path $name $key $params $line] }
                dict lappend pieces $group [list cap $i $kind [list $top $bottom] $sizes $name]
            } else {
                error "$path: no device of the kit in: $line"
            }
            if {[dict exists $seen $name]} { error "$path: $name is given twice" }
            dict set seen $name 1
        }
        if {!$found} { error "$path: no subcircuit $cell" }
        dict for {group list} $pieces {
            if {[dict exists $devices $group]} { error "$path: $group is both a transistor and a group of segments or units" }
            dict set devices $group [group $path $group $list]
        }
        if {![dict size $devices]} { error "$path: subcircuit $cell has no device" }
        return [list $ports $dirs $devices]
    }

    # one device of numbered pieces: a chain of equal segments, or equal
    # MiM units in parallel
    proc group {path group list} {
        set list [lsort -integer -index 1 $list]
        set types [lsort -unique [lmap p $list {lindex $p 0}]]
        set kinds [lsort -unique [lmap p $list {lindex $p 2}]]
        set sizes [lsort -unique [lmap p $list {lindex $p 4}]]
        if {[llength $types] > 1 || [llength $kinds] > 1} { error "$path: $group mixes devices" }
        if {[llength $sizes] > 1} { error "$path: the pieces of $group differ in size" }
        set i 0
        foreach p $list {
            incr i
            if {[lindex $p 1] != $i} { error "$path: $group has no piece $i ([lindex $p 5] follows)" }
        }
        set type [lindex $types 0]
        set count [llength $list]
        if {$type eq "cap"} {
            set nets [lsort -unique [lmap p $list {lindex $p 3}]]
            if {[llength $nets] > 1} { error "$path: the units of $group are not in parallel" }
            return [dict create type cap kind [lindex $kinds 0] nets [lindex $nets 0] count $count {*}[lindex $sizes 0]]
        }
        set bodies [lsort -unique [lmap p $list {lindex $p 3 2}]]
        if {[llength $bodies] > 1} { error "$path: the segments of $group sit on bodies [join $bodies {, }]" }
        for {set k 1} {$k < $count} {incr k} {
            set prev [lindex $list [expr {$k - 1}] 3 1]
            set next [lindex $list $k 3 0]
            if {$prev ne $next} { error "$path: segment [lindex $list $k 5] of $group starts at $next, not at $prev" }
        }
        set nets [list [lindex $list 0 3 0] [lindex $list end 3 1] [lindex $bodies 0]]
        return [dict create type res kind [lindex $kinds 0] nets $nets count $count {*}[lindex $sizes 0]]
    }
}
