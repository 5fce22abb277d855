namespace eval lemgen::channel {
    variable defaults {top {} bottom {} ports {} gap {} width 300 step 50 steps 200}

    proc check {args} {
        variable defaults
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [lemgen::params channel $defaults $args]
        if {[dict get $p gap] eq ""} { dict set p gap [lemgen::rule nwell_hv_space] }
        dict with p {}
        lemgen::route::need_trackwidth channel $width
        if {![llength $top] && ![llength $bottom]} {
            error "lemgen channel: both rows are empty"
        }
        foreach row {top bottom} {
            set i 0
            foreach u [set $row] {
                foreach key {shapes pins bbox params} {
                    if {[catch {dict exists $u $key} has] || !$has} {
                        error "lemgen channel: unit $i of the $row row is not a unit (no $key)"
                    }
                }
                if {[catch {dict get $u params width} uwidth]} {
                    error "lemgen channel: unit $i of the $row row is not a unit (no wire width)"
                }
                if {$uwidth != $width} {
                    error "lemgen channel: unit $i of the $row row has wires $uwidth nm wide, not $width nm"
                }
                incr i
            }
        }
        lemgen::need_length channel gap $gap [lemgen::rule nwell_hv_space] " ([lemgen::rulename nwell_hv_space])"
        lemgen::need_length channel step $step [lemgen::rule grid]
        lemgen::need_count channel steps $steps 0
        if {[llength $ports] % 2} {
            error "lemgen channel: parameter ports = '$ports' is not net side pairs"
        }
        set seen {}
        foreach {net side} $ports {
            lemgen::need_name channel "ports net" $net
            lemgen::need_choice channel "ports side of $net" $side {left right}
            if {$net in $seen} {
                error "lemgen channel: parameter ports names $net twice"
            }
            lappend seen $net
        }
        return $p
    }

    # x of each unit in a row, from x0, with gap between bounding boxes
    proc row {units x0 gap} {
        set out {}
        set cursor $x0
        foreach u $units {
            lassign [dict get $u bbox] bx0 by0 bx1 by1
            set dx [expr {$cursor - $bx0}]
            lappend out $dx
            set cursor [expr {$bx1 + $dx + $gap}]
        }
        return $out
    }

    proc pins {units shifts} {
        set out {}
        foreach u $units dx $shifts {
            foreach pin [dict get $u pins] {
                lappend out [list [lindex $pin 0] [expr {[lindex $pin 1] + $dx}]]
            }
        }
        return $out
    }

    # least shift of the lower row
    proc offset {toppins bottompins pitch step steps} {
        for {set k 0} {$k <= $steps} {incr k} {
            set off [expr {$k * $step}]
            set clear 1
            foreach t $toppins {
                foreach b $bottompins {
                    if {abs([lindex $t 1] - [lindex $b 1] - $off) < $pitch} { set clear 0; break }
                }
                if {!$clear} break
            }
            if {$clear} { return $off }
        }
        error "lemgen channel: no shift of the lower row up to [expr {$steps * $step}] nm in $step nm steps keeps its exits a pitch of $pitch nm from the upper row's"
    }

    # the lower row is mirrored, so its exits come up to the channel
    proc plan {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set p [check $args]
        dict with p {}
        set half [expr {$width / 2}]
        set pitch [lemgen::unit::pitch $width]
        set trackpitch [expr {$width + [lemgen::rule m1_space]}]

        set topx [row $top 0 $gap]
        set toppins [pins $top $topx]
        set bottomx [row $bottom 0 $gap]
        set off [offset $toppins [pins $bottom $bottomx] $pitch $step $steps]
        set bottomx [lmap dx $bottomx {expr {$dx + $off}}]
        set bottompins [pins $bottom $bottomx]

        # nets in order of their leftmost exit
        set first [dict create]
        foreach pin [concat $toppins $bottompins] {
            lassign $pin net x
            if {![dict exists $first $net] || $x < [dict get $first $net]} { dict set first $net $x }
        }
        foreach {net side} $ports {
            if {![dict exists $first $net]} {
                error "lemgen channel: port $net has no exit in either row"
            }
        }
        set nets [lsort -command [list apply {{first a b} {
            set d [expr {[dict get $first $a] - [dict get $first $b]}]
            if {$d} { return [expr {$d < 0 ? -1 : 1}] }
            string compare $a $b
        }} $first] [dict keys $first]]

        set space [lemgen::rule m1_space]
        set tracks [dict create]
        set i 0
        foreach net $nets {
            dict set tracks $net [expr {$space + $half + $i * $trackpitch}]
            incr i
        }
        set height [expr {$space + [llength $nets] * $trackpitch}]
        set height [lemgen::ongrid [expr {max($height, [lemgen::rule nwell_hv_space])}]]

        # units into place
        set S {}
        foreach u $top dx $topx {
            lappend S {*}[lemgen::move [dict get $u shapes] $dx $height]
        }
        foreach u $bottom dx $bottomx {
            lappend S {*}[lemgen::move [lemgen::flipy [dict get $u shapes]] $dx 0]
        }

        # exits down or up to their tracks
        set spans [dict create]
        foreach pins [list $toppins $bottompins] from [list $height 0] {
            foreach pin $pins {
                lassign $pin net x
                set y [dict get $tracks $net]
                lappend S {*}[lemgen::route::wire m2 $width [list [list $x $from] [list $x $y]]]
                lappend S {*}[lemgen::route::via $x $y x y]
                dict lappend spans $net $x
            }
        }

        # tracks and their labels
        # a track reaches past the via pads at its ends
        lassign [lemgen::bbox $S] left bottomy right topy
        set padhalf [expr {[lemgen::rule via_size] / 2 + [lemgen::rule m1_via_enc1]}]
        set reach [expr {max($padhalf - $half, 0)}]
        set labels {}
        set portno [dict create]
        set n 0
        foreach {net side} $ports { dict set portno $net [incr n] }
        foreach net $nets {
            set xs [dict get $spans $net]
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - $reach}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + $reach}]
            set y [dict get $tracks $net]
            set port 0
            if {[dict exists $portno $net]} {
                set port [dict get $portno $net]
                # a port whose one exit lies at its end still gets a track
                # a width long
                if {[dict get $ports $net] eq "left"} {
                    set x0 [expr {$left + $half}]
                    set x1 [expr {max($x1, $x0 + $width)}]
                    set box [list $left [expr {$y - $half}] [expr {$left + $width}] [expr {$y + $half}]]
                } else {
                    set x1 [expr {$right - $half}]
                    set x0 [expr {min($x0, $x1 - $width)}]
                    set box [list [expr {$right - $width}] [expr {$y - $half}] $right [expr {$y + $half}]]
                }
            } else {
                if {[llength $xs] < 2} {
                    error "lemgen channel: net $net has one exit and is no port"
                }
                set box [list [expr {$x0 - $half}] [expr {$y - $half}] [expr {$x0 + $half}] [expr {$y + $half}]]
            }
            lappend S {*}[lemgen::route::wire m1 $width [list [list $x0 $y] [list $x1 $y]]]
            lappend labels [lemgen::route::pin $net m1 $box $port]
        }
        lemgen::route::check_labels $labels
        return [dict create shapes $S labels $labels bbox [lemgen::bbox $S] offset $off \
                    height $height tracks $tracks topx $topx bottomx $bottomx]
    }

    # paint a plan into the edit cell (Magic only)
    proc draw {args} {
        if {[llength $args] == 1} { set args [lindex $args 0] }
        set plan [plan $args]
        lemgen::paint [dict get $plan shapes]
        lemgen::route::labels [dict get $plan labels]
        return $plan
    }
}
