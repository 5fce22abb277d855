namespace eval lemgen {
    variable rules [dict create]

    proc defrule {key value unit rule text} {
        variable rules
        if {[dict exists $rules $key]} {
            error "lemgen: rule '$key' is typed twice"
        }
        dict set rules $key [dict create value $value unit $unit rule $rule text $text]
    }

    # manufacturing grid
    defrule grid              5 nm  x.1     "manufacturing grid of every coordinate"

    # nwell
    defrule nwell_width     840 nm  nwell.1 "width of nwell"
    defrule nwell_pdiff_enc 180 nm  difftap.8  "enclosure of p+ diff by nwell (1.8 V)"
    defrule nwell_ntap_enc  180 nm  difftap.10 "enclosure of n+ tap by nwell (1.8 V)"
    defrule hv_nwell_pdiff_enc 330 nm difftap.17 "enclosure of p+ diff by nwell, inside hvi"
    defrule hv_nwell_ntap_enc  330 nm difftap.19 "enclosure of n+ tap by nwell, inside hvi"
    defrule nwell_hv_space 2000 nm  nwell.8 "spacing of an HV nwell to any other nwell"

    # diffusion and tap
    defrule diff_width      150 nm  difftap.1  "width of diff or tap"
    defrule hv_diff_width   290 nm  difftap.14 "width of diff inside hvi"
    defrule gate_width      420 nm  difftap.2  "channel width of a MOS gate (diff width under poly)"
    defrule diff_tap_space  270 nm  difftap.3  "spacing of diff to non-abutting tap"
    defrule hv_ndiff_ptap_space 370 nm difftap.15b "spacing of n+ diff inside hvi to p+ tap"

    # latch-up (Magic's full rules; not in the periphery document)
    defrule latchup_ptap_dist 15000 nm LU.2 "distance of n+ diff to a p+ tap"
    defrule latchup_ntap_dist 15000 nm LU.3 "distance of p+ diff to an n+ tap"

    # poly
    defrule poly_width      150 nm  poly.1a "width of poly; minimum gate length (1.8 V)"
    defrule hv_gate_length  500 nm  poly.13 "minimum gate length inside hvi (5 V devices)"
    defrule poly_space      210 nm  poly.2  "spacing of poly to poly"
    defrule poly_diff_space  75 nm  poly.4  "spacing of field poly to diff"
    defrule poly_tap_space   55 nm  poly.5  "spacing of poly to tap"
    defrule diff_ext        250 nm  poly.7  "extension of diff beyond gate poly (source/drain)"
    defrule poly_endcap     130 nm  poly.8  "extension of gate poly beyond diff (endcap)"

    # licon (contact to diff, tap and poly)
    defrule licon_size      170 nm  licon.1  "width of licon"
    defrule licon_space     170 nm  licon.2  "spacing of licon to licon"
    defrule licon_diff_enc   40 nm  licon.5a "enclosure of licon by diff"
    defrule licon_diff_enc1  60 nm  licon.5c "enclosure of licon by diff on two opposite sides"
    defrule licon_tap_enc1  120 nm  licon.7  "enclosure of licon by tap on two opposite sides"
    defrule licon_poly_enc   50 nm  licon.8  "enclosure of poly licon by poly"
    defrule licon_poly_enc1  80 nm  licon.8a "enclosure of poly licon by poly on two opposite sides"
    defrule licon_psdm_space 110 nm licon.9  "spacing of poly licon to psdm"
    defrule licon_gate_space 55 nm  licon.11 "spacing of diff licon to gate poly"
    defrule polycont_diff_space 190 nm licon.14 "spacing of poly licon to diff or tap"
    defrule psdm_diff_enc   125 nm  psd.5a   "enclosure of p+ diff by psdm"

    # local interconnect
    defrule li_width        170 nm  li.1 "width of li1"
    defrule li_space        170 nm  li.3 "spacing of li1 to li1"
    defrule li_licon_enc1    80 nm  li.5 "enclosure of licon by li1 on two opposite sides"
    defrule li_area       56100 nm2 li.6 "area of li1"

    # mcon and metal 1
    defrule mcon_size       170 nm  ct.1  "width of mcon"
    defrule mcon_space      190 nm  ct.2  "spacing of mcon to mcon"
    defrule m1_width        140 nm  met1.1 "width of met1"
    defrule m1_space        140 nm  met1.2 "spacing of met1 to met1"
    defrule m1_mcon_enc      30 nm  met1.4 "enclosure of mcon by met1"
    defrule m1_mcon_enc1     60 nm  met1.5 "enclosure of mcon by met1 on two opposite sides"
    defrule m1_area       83000 nm2 met1.6 "area of met1"

    # via and metal 2
    defrule via_size        150 nm  via.1a "width of via"
    defrule via_space       170 nm  via.2  "spacing of via to via"
    defrule m1_via_enc       55 nm  via.4a "enclosure of via by met1"
    defrule m1_via_enc1      85 nm  via.5a "enclosure of via by met1 on two opposite sides"
    defrule m2_width        140 nm  met2.1 "width of met2"
    defrule m2_space        140 nm  met2.2 "spacing of met2 to met2"
    defrule m2_via_enc       55 nm  met2.4 "enclosure of via by met2"
    defrule m2_via_enc1      85 nm  met2.5 "enclosure of via by met2 on two opposite sides"
    defrule m2_area       67600 nm2 met2.6 "area of met2"

    defrule m2_wide        3000 nm  met2.3b "widest met2 that keeps the plain spacing met2.2"

    # via2 and metal 3
    defrule via2_size       200 nm  via2.1a "width of via2"
    defrule m2_via2_enc      40 nm  via2.4  "enclosure of via2 by met2"
    defrule m2_via2_enc1     85 nm  via2.4a "enclosure of via2 by met2 on two opposite sides"
    defrule m3_via2_enc      65 nm  met3.4  "enclosure of via2 by met3"
    defrule m3_area      240000 nm2 met3.6  "area of met3"
    defrule m3_wide        3000 nm  met3.3d "widest met3 that keeps the plain spacing met3.2"

    # precision poly resistor (res_high_po)
    defrule res_width       350 nm  poly.1a  "width of a poly resistor body, along it as well as across (P+ poly.1a)"
    defrule xpc_length     2160 nm  licon.1c "length of the contact end of a poly resistor (licon.1c + li.5)"
    defrule xpc_mcon_enc     80 nm  li.5     "enclosure of mcon by the li1 of a poly resistor contact"
    defrule res_space       480 nm  npc.2    "spacing of poly resistors, so that the npc Magic grows 95 nm round each contact keeps npc.2"
    defrule res_diff_space  480 nm  poly.9   "spacing of a poly resistor to diffusion or tap"

    # metal 3, via3, metal 4 and the MiM capacitor
    defrule m3_width        300 nm  met3.1 "width of met3"
    defrule m3_space        300 nm  met3.2 "spacing of met3 to met3"
    defrule via3_size       200 nm  via3.1 "width of via3"
    defrule m3_via3_enc      60 nm  via3.4 "enclosure of via3 by met3"
    defrule m4_via3_enc      65 nm  met4.3 "enclosure of via3 by met4"
    defrule m4_width        300 nm  met4.1 "width of met4"
    defrule m4_space        300 nm  met4.2 "spacing of met4 to met4"
    defrule capm_width     1000 nm  capm.1 "width of the MiM top plate (capm)"
    defrule capm_space      840 nm  capm.2a "spacing of capm to capm"
    defrule m3_capm_enc     140 nm  capm.3 "enclosure of capm by met3"
    defrule capm_via3_enc   140 nm  capm.4 "enclosure of via3 by capm"
    defrule capm_via3_space 140 nm  capm.5 "spacing of capm to via3"
    defrule capm_via2_space 140 nm  capm.8 "spacing of capm to via2"
    defrule capm_m3_space  1340 nm  capm.11 "spacing of capm to met3 that does not enclose it"
    defrule m3_via3_enc1     90 nm  via3.5 "enclosure of via3 by met3 on two opposite sides"
    defrule m4_area      240000 nm2 met4.4a "area of met4"
    defrule m4_wide_space   400 nm  met4.5b "spacing of met4 wider than 3 um to other met4"

    proc rule {key} {
        variable rules
        if {![dict exists $rules $key]} {
            error "lemgen: no rule named '$key'"
        }
        return [dict get $rules $key value]
    }

    proc rulename {key} {
        variable rules
        if {![dict exists $rules $key]} {
            error "lemgen: no rule named '$key'"
        }
        return [dict get $rules $key rule]
    }
}
