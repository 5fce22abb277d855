lappend auto_path [file join [pwd] lemgen]

namespace eval ldo {
    # each part in two rows about one routing channel; a block is a
    # transistor in its own ring (mos), a mirror or a ccpair of two, the
    # resistors of one resarray (res), or a caparray of rows x cols units of
    # one MiM (cap), several of which make up a large one
    variable floorplan {
        ldo_pass {
            top    {{mos MP}}
            bottom {{mos MPU}}
        }
        ldo_ota {
            top    {{mirror M3 M4} {mos MPB1} {mos MPB2} {mos M6} {mos MC1} {mos MC2} {mos MCD}}
            bottom {{pair M1 M2} {mos M5} {mos MBS} {mos MBC} {mos M7} {mos MNB}}
        }
        ldo_comp {
            top    {{cap CC 3 3} {cap CC 2 4}}
            bottom {{res RZ} {mos MZ}}
        }
        ldo_zero {
            top    {{mos MR} {mos MD1} {mos MD2}}
            bottom {{mirror MRD MRS}}
        }
        ldo_bias {
            top    {{res RB} {mos M8}}
            bottom {{mos MIP} {mos MIN} {mos MEN} {mos MOFF}}
        }
        ldo_div {
            top    {{res R1 R2}}
            bottom {{res RL}}
        }
        ldo_ss {
            top    {{cap CSS 2 4} {cap CSF 2 4} {res RSS RSF}}
            bottom {{mos MSV} {mos MSF} {mos MSG} {mos MSZ} {mos MBQ} {mos MBN} {mos MBD} {mos MBP}
                    {mos MBR} {mos MBI} {mos MBJ}}
        }
        ldo_por {
            top    {{res RQA1 RQA2 RQAH} {res RQE1 RQE2} {res RQK} {cap CQK 1 2}
                    {mirror MQAV MQAW} {mirror MQEV MQEW} {mirror MQRD MQRW}}
            bottom {{pair MQA1 MQA2} {mos MQAT} {mos MQAS} {mos MQAZ} {mos MQAH} {mos MQD}
                    {pair MQE1 MQE2} {mos MQET} {mos MQES} {mos MQEZ} {mos MQRN} {mos MQRU}
                    {mos MQRA} {mos MQRE} {mos MQRK} {mos MQIN} {mos MQIP}}
        }
    }

    # resistor orders: R1 and R2 in common centroid, ABBA
    variable orders {
        {R1 R2} {1 2 2 1 1 2 2 1 1 2 2 1 1 2 2 1 1 2 2 1 1 2 2 1 1 2 2 1 1 2 2 1}
    }

    # straps of the pass device for 20 mA: metal 2 and 3 in parallel
    variable straps {MP 3000}

    # the pass device's straps run on to the cell's edges as its VIN and
    # VOUT pins, because a channel track carries no 20 mA; a sheet of metal
    # 4 over each strap, one reaching down over the fingers and one up,
    # carries most of the current along the array
    variable tabs {MP {S left D right}}
    variable sheets {MP {S down D up}}
    variable sheetreach 10000

    # the lower row may shift up to 100 um to keep its exits off the upper
    # row's, because a part's rows hold many exits
    variable steps 2000

    variable reswidths {
        res_high_po_0p35 350 res_high_po_0p69 690 res_high_po_1p41 1410
        res_high_po_2p85 2850 res_high_po_5p73 5730
    }
}

# um to whole nm, on the grid
proc ldo::nm {um what} {
    lemgen::netlist::nm $um $what
}

proc ldo::device {devices name kind} {
    if {![dict exists $devices $name]} { error "floorplan names $name, which the netlist does not hold" }
    set d [dict get $devices $name]
    if {[dict get $d type] ne $kind} { error "floorplan draws $name as a $kind, but it is a [dict get $d type]" }
    return $d
}

# mos parameters of a transistor: W shared by its fingers
proc ldo::mosparams {name d} {
    set nf [dict get $d nf]
    set wtotal [nm [dict get $d W] "$name W"]
    if {$wtotal % $nf} { error "$name: W = [dict get $d W] um does not divide into $nf fingers" }
    return [list kind [dict get $d kind] w [expr {$wtotal / $nf}] l [nm [dict get $d L] "$name L"] nf $nf]
}

# one block of the floorplan, from the netlist's devices; returns the block
# and the names it draws (a MiM's name once for each of its units)
proc ldo::block {devices spec} {
    variable orders
    variable straps
    variable reswidths
    set what [lindex $spec 0]
    set names [lrange $spec 1 end]
    switch -- $what {
        mos {
            lassign $names name
            set d [device $devices $name mos]
            set mos [concat [mosparams $name $d] dummies 1 name $name]
            set stack 0
            if {[dict exists $straps $name]} {
                lappend mos strap [dict get $straps $name]
                set stack 1
            }
            return [list [lemgen::unit::shapes [list mos $mos nets [dict get $d nets] stack $stack]] $name]
        }
        mirror {
            lassign $names ref out
            set a [device $devices $ref mos]
            set b [device $devices $out mos]
            set pa [mosparams $ref $a]
            set pb [mosparams $out $b]
            foreach key {kind w l} {
                if {[dict get $pa $key] ne [dict get $pb $key]} { error "mirror $ref $out: the two differ in $key" }
            }
            set na [dict get $a nets]
            set nb [dict get $b nets]
            if {[dict get $na G] ne [dict get $na D] || [dict get $nb G] ne [dict get $na D]
                || [dict get $na S] ne [dict get $nb S] || [dict get $na B] ne [dict get $nb B]} {
                error "mirror $ref $out: the nets are no mirror with $ref as its diode"
            }
            set nfa [dict get $pa nf]
            set nfb [dict get $pb nf]
            if {$nfb % $nfa} { error "mirror $ref $out: $nfb fingers are no whole multiple of $nfa" }
            set mirror [list kind [dict get $pa kind] w [dict get $pa w] l [dict get $pa l] \
                            n [expr {$nfb / $nfa}] nf $nfa dummies 1 names [list $ref $out]]
            set nets [list D1 [dict get $na D] D2 [dict get $nb D] S [dict get $na S] B [dict get $na B]]
            return [list [lemgen::block::mirror [list mirror $mirror nets $nets]] $names]
        }
        pair {
            lassign $names da db
            set a [device $devices $da mos]
            set b [device $devices $db mos]
            set pa [mosparams $da $a]
            if {$pa ne [mosparams $db $b]} { error "pair $da $db: the two differ in size" }
            set na [dict get $a nets]
            set nb [dict get $b nets]
            if {[dict get $na S] ne [dict get $nb S] || [dict get $na B] ne [dict get $nb B]} {
                error "pair $da $db: the two share no source and bulk"
            }
            set pair [dict merge $pa [list dummies 1 names [list $da $db]]]
            set nets [list DA [dict get $na D] DB [dict get $nb D] GA [dict get $na G] GB [dict get $nb G] \
                          S [dict get $na S] B [dict get $na B]]
            return [list [lemgen::block::pair [list pair $pair nets $nets]] $names]
        }
        res {
            set counts {}
            set nets {}
            set bodies {}
            set lengths {}
            set kinds {}
            foreach name $names {
                set d [device $devices $name res]
                lappend counts [dict get $d count]
                lassign [dict get $d nets] a b body
                lappend nets [list $a $b]
                lappend bodies $body
                lappend lengths [nm [dict get $d L] "$name L"]
                lappend kinds [dict get $d kind]
            }
            if {[llength [lsort -unique $lengths]] > 1 || [llength [lsort -unique $kinds]] > 1} {
                error "res $names: one array holds segments of one width and length"
            }
            if {[llength [lsort -unique $bodies]] > 1} { error "res $names: the bodies lie on [join [lsort -unique $bodies] {, }]" }
            set res [list w [dict get $reswidths [lindex $kinds 0]] l [lindex $lengths 0] counts $counts dummies 1]
            if {[dict exists $orders $names]} { lappend res order [dict get $orders $names] }
            return [list [lemgen::block::res [list res $res nets $nets body [lindex $bodies 0]]] $names]
        }
        cap {
            lassign $names name rows cols
            set d [device $devices $name cap]
            set cap [list w [nm [dict get $d W] "$name W"] l [nm [dict get $d L] "$name L"] rows $rows cols $cols dummies 0]
            lassign [dict get $d nets] top bottom
            set units [lrepeat [expr {$rows * $cols}] $name]
            return [list [lemgen::block::cap [list cap $cap nets [list T $top B $bottom]]] $units]
        }
    }
    error "floorplan block '$spec' is none of mos, mirror, pair, res, cap"
}

# rows of blocks of one part from the netlist: {ports sides rows}
# the devices a floorplan block names, and the MiM units it draws
proc ldo::names {spec} {
    if {[lindex $spec 0] eq "cap"} {
        lassign $spec what name rows cols
        return [list [list $name] [expr {$rows * $cols}]]
    }
    return [list [lrange $spec 1 end] 0]
}

# MiM units in blocks of about a square
proc ldo::capblocks {name count} {
    set k [expr {int(ceil(sqrt($count)))}]
    set blocks {}
    if {$count / $k} { lappend blocks [list cap $name [expr {$count / $k}] $k] }
    if {$count % $k} { lappend blocks [list cap $name 1 [expr {$count % $k}]] }
    return $blocks
}

# The floorplan follows the netlist where a size table changes it (a planted
# fault, for one): a block whose devices are gone is left out, a MiM of
# another unit count is drawn in blocks of its own, and a device that no
# block names goes at the end of a row, a transistor below and a resistor
# or MiM above. Each such change is printed.
proc ldo::adapt {cell devices plan} {
    set named [dict create]
    set units [dict create]
    set out [dict create]
    foreach row {top bottom} {
        set blocks {}
        foreach spec [dict get $plan $row] {
            lassign [names $spec] wanted count
            set missing [lmap name $wanted { expr {[dict exists $devices $name] ? [continue] : $name} }]
            if {[llength $missing] == [llength $wanted]} {
                puts "ldo: $cell: the netlist holds no [join $missing {, }]; block '$spec' left out"
                continue
            }
            foreach name $wanted { dict incr named $name }
            if {$count} { dict incr units [lindex $wanted 0] $count }
            lappend blocks $spec
        }
        dict set out $row $blocks
    }
    dict for {name d} $devices {
        if {[dict get $d type] ne "cap" || ![dict exists $units $name]} continue
        if {[dict get $units $name] == [dict get $d count]} continue
        puts "ldo: $cell: $name has [dict get $d count] units, not [dict get $units $name]; drawn in blocks of its own"
        foreach row {top bottom} {
            dict set out $row [lmap spec [dict get $out $row] {
                expr {[lindex $spec 0] eq "cap" && [lindex $spec 1] eq $name ? [continue] : $spec}
            }]
        }
        dict set out top [concat [dict get $out top] [capblocks $name [dict get $d count]]]
    }
    dict for {name d} $devices {
        if {[dict exists $named $name]} continue
        switch -- [dict get $d type] {
            mos { dict lappend out bottom [list mos $name] }
            res { dict lappend out top [list res $name] }
            cap { dict set out top [concat [dict get $out top] [capblocks $name [dict get $d count]]] }
        }
        puts "ldo: $cell: the floorplan names no $name; placed at the end of a row"
    }
    return $out
}

# rows of blocks of one part from the netlist: {ports sides rows lone}
proc ldo::part {netlist cell} {
    variable floorplan
    if {![dict exists $floorplan $cell]} { error "no floorplan of $cell" }
    lassign [lemgen::netlist::read $netlist $cell] ports dirs devices
    set plan [adapt $cell $devices [dict get $floorplan $cell]]
    set drawn [dict create]
    set rows [dict create]
    foreach row {top bottom} {
        set blocks {}
        foreach spec [dict get $plan $row] {
            lassign [block $devices $spec] b names
            lappend blocks $b
            foreach name $names { dict incr drawn $name }
        }
        dict set rows $row $blocks
    }
    dict for {name d} $devices {
        set want [expr {[dict get $d type] eq "cap" ? [dict get $d count] : 1}]
        set got [expr {[dict exists $drawn $name] ? [dict get $drawn $name] : 0}]
        if {$got != $want} {
            error "$name of the netlist is drawn $got times by the floorplan, not $want"
        }
    }

    # outputs leave on the right, the rest on the left; a port that no
    # drawn device reaches (its devices left out) gets a lone pin
    set used {}
    foreach u [concat [dict get $rows top] [dict get $rows bottom]] {
        foreach pin [dict get $u pins] { lappend used [lindex $pin 0] }
    }
    set sides {}
    set lone {}
    foreach port $ports {
        set dir B
        if {[dict exists $dirs $port]} { set dir [dict get $dirs $port] }
        if {$port ni $used} {
            puts "ldo: $cell: no drawn device reaches port $port; it gets a lone pin"
            lappend lone $port
            continue
        }
        lappend sides $port [expr {$dir eq "O" ? "right" : "left"}]
    }
    return [list $ports $sides $rows $lone]
}

# the channel's labels numbered in the netlist's port order, and a lone pin
# below the lower left corner for each port that no device reaches
proc ldo::portlabels {ports labels lone bbox} {
    lassign $bbox left bottom
    set side 300
    set out {}
    foreach label $labels {
        lassign $label net layer x0 y0 x1 y1 port
        if {$port} { set port [expr {[lsearch -exact $ports $net] + 1}] }
        lappend out [list $net $layer $x0 $y0 $x1 $y1 $port]
    }
    set shapes {}
    set x $left
    foreach net $lone {
        set box [list $x [expr {$bottom - 2 * $side}] [expr {$x + $side}] [expr {$bottom - $side}]]
        lappend shapes [concat m1 $box]
        lappend out [lemgen::route::pin $net m1 $box [expr {[lsearch -exact $ports $net] + 1}]]
        set x [expr {$x + 2 * $side}]
    }
    return [list $shapes $out]
}

# a strap of a top-row unit carried to the cell's edge: shapes and the pin
# that takes the place of its net's label on the channel track
proc ldo::tabs {spec plan} {
    variable tabs
    variable sheets
    variable sheetreach
    set shapes {}
    set pins [dict create]
    lassign [dict get $plan bbox] left bottom right top
    set overlap 1000
    foreach u [dict get $spec top] dx [dict get $plan topx] {
        if {![dict exists $u params mos name]} continue
        set name [dict get $u params mos name]
        if {![dict exists $tabs $name]} continue
        dict for {t sides} [dict get $tabs $name] {
            lassign [dict get $u straps $t] x0 y0 x1 y1
            set y0 [expr {$y0 + [dict get $plan height]}]
            set y1 [expr {$y1 + [dict get $plan height]}]
            set x0 [expr {$x0 + $dx}]
            set x1 [expr {$x1 + $dx}]
            set net [dict get $u params nets $t]
            if {[dict exists $pins $net]} { error "$name: two straps with tabs on net $net" }
            if {[dict exists $sheets $name $t]} {
                lappend shapes {*}[lemgen::route::sheet [list $x0 $y0 $x1 $y1] [dict get $sheets $name $t] $sheetreach]
            }
            foreach side $sides {
                switch -- $side {
                    left  { set box [list $left $y0 [expr {$x0 + $overlap}] $y1] }
                    right { set box [list [expr {$x1 - $overlap}] $y0 $right $y1] }
                    default { error "$name: tab side '$side' is neither left nor right" }
                }
                lappend shapes [concat m2 $box]
                lappend shapes {*}[lemgen::route::stack $box]
                dict lappend pins $net $box
            }
        }
    }
    dict for {net box} $pins {
        if {![dict exists [dict get $plan tracks] $net]} { error "tab on $net, which has no track" }
    }
    set labels {}
    foreach label [dict get $plan labels] {
        lassign $label net layer x0 y0 x1 y1 port
        if {[dict exists $pins $net]} {
            if {!$port} { error "tab on $net, which is no port" }
            set boxes [dict get $pins $net]
            set label [lemgen::route::pin $net m2 [lindex $boxes 0] $port]
            foreach box [lrange $boxes 1 end] { lappend labels [lemgen::route::pin $net m2 $box 0] }
        }
        lappend labels $label
    }
    return [list $shapes $labels]
}

# ---- the top cell: the parts and ls in one row, joined below it ----

namespace eval ldo {
    # left to right; the amplifier's A and OUT face the compensation's A and
    # G across one gap, the soft start's SREF, SFB and BOOST face the
    # amplifier's inputs, and the pass device stands at the right end, its
    # VOUT strap at the cell's edge
    variable toprow {xls xbias xpor xss xota xcomp xzero xdiv xpass}
    # from a cell's edge to its first lane, and between the two halves of a
    # gap
    variable margin 3000
    # a top-level port's pin, labelled on metal of the top cell
    variable pinlength 2000
    # the ground trunk, for 20 mA by met1's 2.8 mA/um at 90 C
    variable gndwidth 8000
    # the pass device's VIN and VOUT pins: the strap carried out by this much
    variable tabreach 2000
    # lanes two track pitches apart, and a ground track between every two
    # tracks of the bus, so that no net runs beside another for long (the
    # feedback node beside the pass gate took 80 fF and most of the gain
    # margin with neighbouring tracks)
    variable lanespread 2
}

# ports and bounding box of a cell from its .mag file, in nm:
# dict bbox {x0 y0 x1 y1} ports {name {layer x0 y0 x1 y1 number} ...}
proc ldo::magcell {path} {
    if {[catch {open $path} f]} { error "ldo top: cannot read $path" }
    set lines [split [read $f] \n]
    close $f
    set scale {}
    set box {}
    set ports [dict create]
    set label {}
    set section {}
    set n 0
    foreach line $lines {
        incr n
        set words [split [string trim $line]]
        switch -- [lindex $words 0] {
            magscale {
                lassign $words - a b
                if {$a != 1 || $b != 2} { error "ldo top: $path:$n: magscale $a $b, not 1 2" }
                set scale 5
            }
            "<<" {
                set section [lindex $words 1]
                set label {}
            }
            rect {
                if {$section eq "checkpaint"} continue
                if {$scale eq ""} { error "ldo top: $path:$n: a rect before magscale" }
                lassign [lrange $words 1 4] x0 y0 x1 y1
                foreach v [list $x0 $y0 $x1 $y1] {
                    if {![string is integer -strict $v]} { error "ldo top: $path:$n: unparsed rect '$line'" }
                }
                set r [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
                if {$box eq ""} {
                    set box $r
                } else {
                    set box [list [expr {min([lindex $box 0], [lindex $r 0])}] [expr {min([lindex $box 1], [lindex $r 1])}] \
                                  [expr {max([lindex $box 2], [lindex $r 2])}] [expr {max([lindex $box 3], [lindex $r 3])}]]
                }
            }
            rlabel {
                if {[llength $words] != 8} { error "ldo top: $path:$n: unparsed label '$line'" }
                lassign $words - layer x0 y0 x1 y1 - text
                set layer [string map {metal m} $layer]
                set label [list $text $layer [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                               [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
            }
            flabel {
                set label flabel
            }
            port {
                if {$label eq "flabel"} { error "ldo top: $path:$n: a port on an flabel, which is not read" }
                if {$label eq ""} { error "ldo top: $path:$n: a port with no rlabel before it" }
                lassign $label text layer x0 y0 x1 y1
                dict set ports $text [list $layer $x0 $y0 $x1 $y1 [lindex $words 1]]
                set label {}
            }
        }
    }
    if {$box eq ""} { error "ldo top: $path holds no shape" }
    if {![dict size $ports]} { error "ldo top: $path holds no port" }
    return [dict create bbox $box ports $ports]
}

# the top subcircuit's ports and its instances {name cell nets}, and each
# instanced cell's port order, from the netlist
proc ldo::topnets {netlist top} {
    if {[catch {open $netlist} f]} { error "ldo top: cannot read $netlist" }
    set text [string map [list "\n+" " "] [read $f]]
    close $f
    set order [dict create]
    set ports {}
    set insts {}
    set in {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            set in [lindex $words 1]
            dict set order $in [lrange $words 2 end]
            if {$in eq $top} { set ports [lrange $words 2 end] }
            continue
        }
        if {$key eq ".ends"} { set in {}; continue }
        if {$in eq $top && [string match {[xX]*} $key]} {
            lappend insts [list [lindex $words 0] [lindex $words end] [lrange $words 1 end-1]]
        }
    }
    if {![dict exists $order $top]} { error "ldo top: $netlist has no subcircuit $top" }
    if {![llength $insts]} { error "ldo top: subcircuit $top has no instance" }
    foreach inst $insts {
        lassign $inst name cell nets
        if {![dict exists $order $cell]} { error "ldo top: $name is a $cell, which $netlist does not define" }
        if {[llength [dict get $order $cell]] != [llength $nets]} {
            error "ldo top: $name joins [llength $nets] nets to the [llength [dict get $order $cell]] ports of $cell"
        }
    }
    return [list $ports $insts $order]
}

# placement and wiring of the top cell, in nm. cells: {cell magcell ...};
# returns dict places {inst {cell x y}} shapes {...} pins {...} bbox
proc ldo::topplan {ports insts order cells} {
    variable margin
    variable pinlength
    variable gndwidth
    variable tabreach
    variable lanespread
    set width 300
    set pitch [lemgen::unit::pitch $width]
    set lanepitch [expr {$lanespread * $pitch}]
    set half [expr {$width / 2}]
    set byname [dict create]
    foreach inst $insts { dict set byname [lindex $inst 0] $inst }
    variable toprow
    set row {}
    foreach name $toprow {
        if {![dict exists $byname $name]} { error "ldo top: the netlist has no instance $name" }
        lappend row [dict get $byname $name]
    }
    foreach name [dict keys $byname] {
        if {$name ni $toprow} { error "ldo top: instance $name has no place in the row" }
    }

    # exits of each instance: {net side layer x0 y0 x1 y1}, in the cell's
    # own coordinates
    set exits {}
    foreach inst $row {
        lassign $inst name cell nets
        if {![dict exists $cells $cell]} { error "ldo top: no layout of $cell" }
        set c [dict get $cells $cell]
        lassign [dict get $c bbox] bx0 by0 bx1 by1
        set out {}
        foreach port [dict get $order $cell] net $nets {
            if {![dict exists $c ports $port]} { error "ldo top: $cell has no port $port in its layout" }
            lassign [dict get $c ports $port] layer x0 y0 x1 y1
            if {$x0 - $bx0 <= 1000} {
                set side left
            } elseif {$bx1 - $x1 <= 1000} {
                set side right
            } else {
                error "ldo top: port $port of $cell lies at neither edge of it"
            }
            if {$layer ni {m1 m2}} { error "ldo top: port $port of $cell is on $layer, not met1 or met2" }
            lappend out [list $net $side $layer $x0 $y0 $x1 $y1]
        }
        dict set exits $name $out
    }

    # lanes: each gap holds the right-side exits of the instance on its left
    # and the left-side exits of the one on its right; exits on met2 (the
    # pass device's straps) take the lane nearest their cell, so that no
    # met2 crosses a lane
    set places [dict create]
    set lanes {}
    set shapes {}
    set x 0
    set previous {}
    for {set i 0} {$i <= [llength $row]} {incr i} {
        set leftside {}
        if {$previous ne ""} {
            foreach e [dict get $exits $previous] { if {[lindex $e 1] eq "right"} { lappend leftside $e } }
        }
        set rightside {}
        set inst [lindex $row $i]
        if {$inst ne ""} {
            foreach e [dict get $exits [lindex $inst 0]] { if {[lindex $e 1] eq "left"} { lappend rightside $e } }
        }
        set leftside [lsort -command [list ldo::m2first] $leftside]
        set rightside [lsort -command [list ldo::m2first] $rightside]
        # left half, from the left cell's edge outward
        set lx [expr {$x + $margin}]
        set leftlanes {}
        foreach e $leftside { lappend leftlanes [list $e $lx]; set lx [expr {$lx + $lanepitch}] }
        set mid [expr {$lx - $lanepitch + $margin}]
        if {![llength $leftside]} { set mid [expr {$x + $margin}] }
        set rx [expr {$mid + $margin + $lanepitch * max([llength $rightside] - 1, 0)}]
        set next [expr {$rx + $margin}]
        set rightlanes {}
        set r $rx
        foreach e $rightside { lappend rightlanes [list $e $r]; set r [expr {$r - $lanepitch}] }
        if {$previous ne ""} {
            lassign [dict get $places $previous] cell px py
            foreach pair $leftlanes {
                lassign $pair e lane
                lappend lanes [concat [list $lane] [ldo::exitwire $e $px $py $lane $width shapes]]
            }
        }
        if {$inst ne ""} {
            lassign $inst name cell nets
            lassign [dict get $cells $cell bbox] bx0 by0 bx1 by1
            set px [expr {$next - $bx0}]
            dict set places $name [list $cell $px 0]
            foreach pair $rightlanes {
                lassign $pair e lane
                lappend lanes [concat [list $lane] [ldo::exitwire $e $px 0 $lane $width shapes]]
            }
            set x [expr {$px + $bx1}]
            set previous $name
        } else {
            set x $next
        }
    }
    set right $x

    # the bus below every cell: a track a net, ground the lowest and wide
    set lowest {}
    dict for {name place} $places {
        lassign $place cell px py
        set by0 [lindex [dict get $cells $cell bbox] 1]
        if {$lowest eq "" || $by0 + $py < $lowest} { set lowest [expr {$by0 + $py}] }
    }
    set nets {}
    foreach lane $lanes { if {[lindex $lane 1] ni $nets} { lappend nets [lindex $lane 1] } }
    foreach port $ports { if {$port ni $nets && $port ni {VIN VOUT}} { lappend nets $port } }
    set nets [lsort [lsearch -all -inline -not -exact $nets GND]]
    set y [expr {$lowest - $margin - $half}]
    set tracks [dict create]
    set shields {}
    foreach net $nets {
        dict set tracks $net [list $y $width]
        lappend shields [expr {$y - $pitch}]
        set y [expr {$y - 2 * $pitch}]
    }
    # the trunk below the last ground track, at the spacing of wide met1
    # (met1.3b) and more
    set y [expr {$y + $pitch - $half - [lemgen::rule m1_space] * 3 - $gndwidth / 2}]
    dict set tracks GND [list $y $gndwidth]
    set gndy $y
    set left 0
    set tie [expr {$left - $margin}]
    set pins {}
    dict for {net track} $tracks {
        lassign $track ty tw
        set xs {}
        foreach lane $lanes {
            lassign $lane lx lnet ly
            if {$lnet ne $net} continue
            lappend xs $lx
            lappend shapes {*}[lemgen::route::wire m2 $width [list [list $lx $ly] [list $lx $ty]]]
            lappend shapes {*}[lemgen::route::via $lx $ty x y]
        }
        set port [lsearch -exact $ports $net]
        if {$net in {VIN VOUT}} { set port -1 }
        if {$port >= 0} { lappend xs $left }
        if {$net eq "GND"} { lappend xs $tie $right }
        if {![llength $xs]} continue
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        if {$x1 - $x0 < $pitch} { set x1 [expr {$x0 + $pitch}] }
        set tw2 [expr {$tw / 2}]
        lemgen::rect shapes m1 [expr {$x0 - $half}] [expr {$ty - $tw2}] [expr {$x1 + $half}] [expr {$ty + $tw2}]
        if {$port >= 0} {
            lappend pins [lemgen::route::pin $net m1 [list $left [expr {$ty - $tw2}] [expr {$left + $pinlength}] [expr {$ty + $tw2}]] [expr {$port + 1}]]
        }
    }
    # the ground tracks between the others, tied to the trunk at the left
    foreach sy $shields {
        lemgen::rect shapes m1 [expr {$tie - $half}] [expr {$sy - $half}] [expr {$right + $half}] [expr {$sy + $half}]
        lappend shapes {*}[lemgen::route::via $tie $sy x y]
    }
    if {[llength $shields]} {
        lappend shapes {*}[lemgen::route::wire m2 $width [list [list $tie [lindex $shields 0]] [list $tie $gndy]]]
        lappend shapes {*}[lemgen::route::via $tie $gndy x y]
    }

    # VIN and VOUT: the pass device's straps carried out as pins
    foreach inst $row {
        lassign $inst name cell nets
        lassign [dict get $places $name] cell px py
        foreach e [dict get $exits $name] {
            lassign $e net side layer x0 y0 x1 y1
            if {$layer ne "m2" || $net ni $ports} continue
            set port [expr {[lsearch -exact $ports $net] + 1}]
            # met2 over the strap and out; met3 and its via2 patches outside
            # the cell, the met3 reaching into the cell's own met3 strap
            set y0 [expr {$py + $y0}]
            set y1 [expr {$py + $y1}]
            if {$side eq "left"} {
                set edge [expr {$px + $x0}]
                set out [list [expr {$edge - $tabreach}] $y0 $edge $y1]
                set deep [expr {$edge + $tabreach}]
            } else {
                set edge [expr {$px + $x1}]
                set out [list $edge $y0 [expr {$edge + $tabreach}] $y1]
                set deep [expr {$edge - $tabreach}]
            }
            set stack [lemgen::route::stack $out]
            lassign [lsearch -inline -index 0 $stack m3] - a b c d
            if {$side eq "left"} { set c $deep } else { set a $deep }
            lappend shapes [concat m2 $out] {*}$stack [list m3 $a $b $c $d]
            lappend pins [lemgen::route::pin $net m2 $out $port]
        }
    }
    foreach port $ports {
        if {[lsearch -index 0 -exact $pins $port] < 0} { error "ldo top: port $port has no pin" }
    }
    return [dict create places $places shapes $shapes pins $pins bbox [lemgen::bbox $shapes] tracks $tracks]
}

# exits on met2 before those on met1
proc ldo::m2first {a b} {
    expr {([lindex $a 2] eq "m2" ? 0 : 1) - ([lindex $b 2] eq "m2" ? 0 : 1)}
}

# an exit carried across the gap to its lane: a met1 stub and a via, or
# for a met2 exit the strap's own metal to the lane; returns {net y}
proc ldo::exitwire {e px py lane width var} {
    upvar 1 $var shapes
    lassign $e net side layer x0 y0 x1 y1
    set y0 [expr {$y0 + $py}]
    set y1 [expr {$y1 + $py}]
    set yc [lemgen::floorgrid [expr {($y0 + $y1) / 2}]]
    set half [expr {$width / 2}]
    # from the inner edge of the exit's own metal, which it overlaps
    set from [expr {$side eq "left" ? $x1 + $px : $x0 + $px}]
    if {$layer eq "m2"} {
        if {$side eq "left"} {
            set box [list [expr {$lane - $half}] $y0 $from $y1]
        } else {
            set box [list $from $y0 [expr {$lane + $half}] $y1]
        }
        lappend shapes [concat m2 $box]
        return [list $net $yc]
    }
    set edge [expr {$side eq "left" ? $from - $half : $from + $half}]
    lappend shapes {*}[lemgen::route::wire m1 $width [list [list $edge $yc] [list $lane $yc]]]
    lappend shapes {*}[lemgen::route::via $lane $yc x y]
    return [list $net $yc]
}

# sourced by a test for its procs alone
if {[info exists ::ldo_procs_only]} return

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

set status [catch {
    package require lemgen
    set netlist [env_or LDO_NETLIST build/netlist/ldo.spice]
    set out [file normalize [env_or LDO_OUT build/mag]]
    set cells [env_or LDO_PARTS [dict keys $ldo::floorplan]]

    # every part planned before any is drawn
    set started [exec date +%s%3N]
    set plans {}
    foreach cell $cells {
        lassign [ldo::part $netlist $cell] ports sides rows lone
        set spec [list top [dict get $rows top] bottom [dict get $rows bottom] ports $sides steps $ldo::steps]
        lemgen::channel::plan $spec
        lappend plans $cell [list $spec $ports $lone]
    }
    file mkdir $out
    set partinfo {}
    foreach {cell planned} $plans {
        lassign $planned spec ports lone
        if {[magic::cellname list exists $cell] ne "0"} { error "cell $cell exists already in this session" }
        magic::cellname create $cell
        magic::load $cell
        set plan [lemgen::channel::plan $spec]
        lassign [ldo::tabs $spec $plan] tabshapes labels
        lassign [ldo::portlabels $ports $labels $lone [dict get $plan bbox]] loneshapes labels
        lemgen::paint [concat [dict get $plan shapes] $tabshapes $loneshapes]
        lemgen::route::labels $labels
        magic::save [file join $out $cell.mag]
        lassign [lemgen::bbox [concat [dict get $plan shapes] $tabshapes $loneshapes]] x0 y0 x1 y1
        # the top cell takes each part's ports from here: Magic may keep a
        # label on a strap with via2 patches as a smaller box than was given
        set portboxes {}
        foreach label $labels {
            lassign $label net layer lx0 ly0 lx1 ly1 port
            if {$port} { dict set portboxes $net [list $layer $lx0 $ly0 $lx1 $ly1 $port] }
        }
        dict set partinfo $cell [dict create bbox [list $x0 $y0 $x1 $y1] ports $portboxes]
        set count [expr {[llength [dict get $spec top]] + [llength [dict get $spec bottom]]}]
        puts [format "ldo: drew %s, %d blocks, %.2f x %.2f um" $cell $count \
                  [expr {($x1 - $x0) / 1000.0}] [expr {($y1 - $y0) / 1000.0}]]
    }
    puts "ldo: drew [llength $cells] parts in [expr {[exec date +%s%3N] - $started}] ms"

    # the top cell, when every part is drawn: the parts and ls placed in one
    # row and joined by lanes and a bus below them
    if {[llength $cells] == [dict size $ldo::floorplan]} {
        set started [exec date +%s%3N]
        lassign [ldo::topnets $netlist ldo] ports insts order
        set infos $partinfo
        foreach inst $insts {
            set cell [lindex $inst 1]
            if {![dict exists $infos $cell]} { dict set infos $cell [ldo::magcell [file join $out $cell.mag]] }
        }
        set plan [ldo::topplan $ports $insts $order $infos]
        if {[magic::cellname list exists ldo] ne "0"} { error "cell ldo exists already in this session" }
        magic::addpath $out
        magic::cellname create ldo
        magic::load ldo
        lemgen::ininternal {
            dict for {name place} [dict get $plan places] {
                lassign $place cell px py
                magic::box values [lemgen::nm2int $px] [lemgen::nm2int $py] [lemgen::nm2int $px] [lemgen::nm2int $py]
                magic::getcell $cell child 0 0
                magic::identify $name
            }
        }
        lemgen::paint [dict get $plan shapes]
        lemgen::route::labels [dict get $plan pins]
        magic::select top cell
        magic::save [file join $out ldo.mag]
        lassign [magic::box values] x0 y0 x1 y1
        puts [format "ldo: drew ldo, %d cells, %.2f x %.2f um, in %d ms" [dict size [dict get $plan places]] \
                  [expr {($x1 - $x0) * 5 / 1000.0}] [expr {($y1 - $y0) * 5 / 1000.0}] [expr {[exec date +%s%3N] - $started}]]
    }
} err]
if {$status} {
    puts stderr "ldo layout failed: $err"
    exit 1
}
exit 0
