namespace eval lemgen {
    variable kinds [dict create \
        nfet_01v8 {model sky130_fd_pr__nfet_01v8 pol n hv 0 \
                   diff ndiff dcont ndc tap psd tcont psc well {}} \
        pfet_01v8 {model sky130_fd_pr__pfet_01v8 pol p hv 0 \
                   diff pdiff dcont pdc tap nsd tcont nsc well nwell} \
        nfet_g5v0d10v5 {model sky130_fd_pr__nfet_g5v0d10v5 pol n hv 1 \
                   diff mvndiff dcont mvndc tap mvpsd tcont mvpsc well {}} \
        pfet_g5v0d10v5 {model sky130_fd_pr__pfet_g5v0d10v5 pol p hv 1 \
                   diff mvpdiff dcont mvpdc tap mvnsd tcont mvnsc well nwell} \
    ]

    # ring kinds
    variable ringkinds [dict create \
        ptap    {tap psd   tcont psc   hv 0 well {}} \
        ntap    {tap nsd   tcont nsc   hv 0 well nwell} \
        ptap_hv {tap mvpsd tcont mvpsc hv 1 well {}} \
        ntap_hv {tap mvnsd tcont mvnsc hv 1 well nwell} \
    ]

    proc kind {name} {
        variable kinds
        if {![dict exists $kinds $name]} {
            error "lemgen: unknown device kind '$name' (allowed: [join [dict keys $kinds] {, }])"
        }
        return [dict get $kinds $name]
    }

    # bulk ring of a device kind
    proc bulkring {name} {
        set k [kind $name]
        set r [expr {[dict get $k pol] eq "n" ? "ptap" : "ntap"}]
        if {[dict get $k hv]} { append r _hv }
        return $r
    }

    # smallest gate length
    proc minlength {name} {
        set k [kind $name]
        if {[dict get $k hv]} { return [rule hv_gate_length] }
        return [rule poly_width]
    }
    proc minwidth {name} {
        return [rule gate_width]
    }

    # longest gate the kit's models have a bin for (all four kinds: L < 20.2 um
    # in libs.tech/combined); not a layout rule, so it is kept here.
    variable model_lmax 20000
    proc maxlength {name} {
        kind $name
        variable model_lmax
        return $model_lmax
    }
}
