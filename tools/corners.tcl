# the kit's model files of each corner, for the project's own ngspice decks

namespace eval corners {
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
}
