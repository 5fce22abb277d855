# the kit's model files of each corner, for the project's own ngspice decks

namespace eval corners {
    variable spiceinit [file join [file dirname [file dirname [file normalize [info script]]]] sizing studies spiceinit]

    # process, temperature, resistor and capacitor corner, as the limits files name them
    variable table {}
    foreach {process rc} {tt nom ss high ff low sf high fs low} {
        foreach {suffix temp} {m40 -40 27 27 125 125} {
            dict set table ${process}_$suffix [list $process $temp $rc]
        }
    }

    proc fail {msg} { return -code error -errorcode CORNERS "corners: $msg" }

    # .param, .include and .temp lines of a corner; rc overrides its
    # resistor and capacitor corner (nom, low or high)
    proc includes {corner {rc {}}} {
        variable table
        if {![dict exists $table $corner]} { fail "unknown corner '$corner'" }
        lassign [dict get $table $corner] process temp own
        if {$rc eq ""} { set rc $own }
        if {$rc ni {nom low high}} { fail "unknown resistor and capacitor corner '$rc'" }
        if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
        set lib $::env(PDK_ROOT)/sky130A/libs.tech/combined
        set rescap [expr {$rc eq "nom" ? "typical" : $rc}]
        set lines [list ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
        foreach f [list continuous/parameters_fet_$process.spice continuous/parameters_res_$rc.spice \
                       continuous/parameters_cap_$rc.spice continuous/models_global.spice \
                       continuous/models_fet.spice continuous/models_resistors.spice \
                       continuous/models_capacitors.spice rescap/res_${rescap}__cap_$rescap.spice] {
            lappend lines ".include $lib/$f"
        }
        lappend lines ".temp $temp"
        return $lines
    }

    # a bench deck's lines after its title, up to xschem's expansion of the
    # cells, without its .param lines
    proc benchbody {path} {
        if {![file readable $path]} { fail "bench $path: cannot be read" }
        set f [open $path]
        set text [read $f]
        close $f
        set body {}
        foreach line [lrange [split $text \n] 1 end] {
            if {[string match "* expanding*" $line]} break
            if {[string match -nocase ".param *" $line]} continue
            lappend body $line
        }
        return $body
    }

    # a run folder with the project's spiceinit
    proc rundir {dir} {
        variable spiceinit
        file mkdir $dir
        file copy -force $spiceinit [file join $dir .spiceinit]
    }

    # write a deck into dir and run it; {exit-status output}, the output
    # also in the deck's .log
    proc run {dir name lines} {
        set f [open [file join $dir $name] w]
        puts $f [join $lines \n]
        close $f
        set log [file rootname $name].log
        set status [catch {exec sh -c "cd [list $dir] && ngspice -b [list $name] > [list $log] 2>&1"}]
        set f [open [file join $dir $log]]
        set out [read $f]
        close $f
        return [list $status $out]
    }

    # BENCH at the crossings that the corner list does not name: ss and ff
    # transistors against the opposite resistor and capacitor corner, at -40
    # and 125 C, VIN 3.0 and 4.3 V, VDDL 1.62 and 1.98 V. At each crossing
    # JUDGE is called with its words and the values of FIGURES, and returns
    # whether it is met; returns the count of those that are not.
    proc crossings {netlist bench dir params figures judge} {
        set body [benchbody $bench]
        rundir $dir
        set bad 0
        foreach {corner rescap} {ss_m40 low ss_125 low ff_m40 high ff_125 high} {
            foreach vin {3.0 4.3} {
                foreach vddl {1.62 1.98} {
                    set where "$corner, res and cap $rescap, VIN $vin V, VDDL $vddl V"
                    set lines [concat [list "* [file rootname [file tail $bench]] at a crossing"] [includes $corner $rescap]]
                    lappend lines ".include [file normalize $netlist]" ".param vdd=$vin vddl=$vddl $params" {*}$body ".end"
                    lassign [run $dir crossing.sp $lines] - out
                    set values {}
                    foreach name $figures {
                        if {![regexp -line "^$name = (\\S+)\$" $out -> value] || ![string is double -strict $value]} {
                            fail "no $name at $where"
                        }
                        lappend values $value
                    }
                    if {![{*}$judge $where {*}$values]} { incr bad }
                }
            }
        }
        return $bad
    }

    # a tool's -name value options over their defaults
    proc options {given defaults} {
        if {[llength $given] % 2} { fail "options must come as -name value pairs" }
        set out $defaults
        foreach {key value} $given {
            set name [string range $key 1 end]
            if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
                fail "unknown option '$key'"
            }
            dict set out $name $value
        }
        return $out
    }
}
