* kit parameters of the four device kinds for the sizing script
* usage, from the run folder: ngspice -D pdk=$PDK_ROOT -b kit_params.sp
* writes kit_params.txt, one "kind corner name:L value unit" a line

.control
setcs lib = "$pdk/sky130A/libs.tech/combined/continuous"
setcs files = ( "$lib/parameters_fet_tt.spice" "$lib/parameters_fet_ss.spice" "$lib/parameters_fet_sf.spice" "$lib/parameters_fet_fs.spice" )
set corners = ( tt_27 ss_m40 sf_m40 fs_m40 )
set temps = ( 27 -40 -40 -40 )
shell rm -f kit_params.txt
set w = 10
let ci = 1

* values are carried from plot to plot in variables, because every
* analysis starts a new plot that holds none of the earlier vectors
foreach corner $corners
  setcs pf = $files[$&ci]
  set temp = $temps[$&ci]

  set kinds = ( nfet_g5v0d10v5 pfet_g5v0d10v5 nfet_01v8 pfet_01v8 )
  set signs = ( 1 -1 1 -1 )
  set vmaxs = ( 3.3 3.3 1.8 1.8 )
  set vd1s = ( 1 1 0.9 0.9 )
  set vd2s = ( 2 2 1.5 1.5 )
  set lengths_thick = ( 0.5 1 2 )
  set lengths_thin = ( 0.15 0.5 1 )
  let ki = 1
  foreach kind $kinds
    set s = $signs[$&ki]
    set vmax = $vmaxs[$&ki]
    set vd1 = $vd1s[$&ki]
    set vd2 = $vd2s[$&ki]
    set lengths = ( $lengths_thick )
    if ki > 2
      set lengths = ( $lengths_thin )
    end
    let ki = ki + 1

    foreach l $lengths
      circbyline * kit parameters $corner $kind $l
      circbyline .param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
      circbyline .include $pf
      circbyline .include $lib/parameters_res_nom.spice
      circbyline .include $lib/parameters_cap_nom.spice
      circbyline .include $lib/models_global.spice
      circbyline .include $lib/models_fet.spice
      circbyline .temp $temp
      circbyline Vd d 0 $s
      circbyline Vg g 0 dc 0 ac 1
      circbyline Xm d g 0 0 sky130_fd_pr__$kind W=$w L=$l
      circbyline .end

      * transfer curve at |VDS| = 1 V
      let vstop = $vmax * $s
      let vstep = 0.005 * $s
      dc vg 0 $&vstop $&vstep
      let id = abs(i(vd))
      let vgs = abs(v(g))
      * constant-current threshold at 100 nA W/L
      let icc = 1e-7 * $w / $l
      meas dc vth find vgs when id=icc
      let va = vth + 0.25
      let vb = vth + 0.45
      let vsa = vth - 0.15
      let vsb = vth - 0.05
      meas dc ia find id when vgs=va
      meas dc ib find id when vgs=vb
      meas dc isa find id when vgs=vsa
      meas dc isb find id when vgs=vsb
      let slope = (sqrt(ib) - sqrt(ia)) / 0.2
      let kp = 2 * slope * slope * $l / $w
      let ut = 8.617333e-5 * ($temp + 273.15)
      let n = 0.1 / (ut * ln(isb / isa))
      let vgl = (vth + 0.3) * $s
      set vth_v = $&vth
      set kp_v = $&kp
      set n_v = $&n
      set vgl_v = $&vgl

      * output curve at Vth + 0.3 V
      alter vg dc = $vgl_v
      let vdstop = $vd2 * $s
      let vdstep = 0.01 * $s
      dc vd 0 $&vdstop $&vdstep
      let id = abs(i(vd))
      let vds = abs(v(d))
      meas dc i1 find id when vds=$vd1
      meas dc i2 find id when vds=$vd2
      let lambda = (i2 - i1) / (i1 * $vd2 - i2 * $vd1)
      set lambda_v = $&lambda

      * gate capacitance in strong inversion, D = S = 0
      let vgc = $vmax * $s
      alter vd dc = 0
      alter vg dc = $&vgc
      ac lin 1 1e6 1e6
      let cgg = abs(imag(i(vg))) / (2 * pi * 1e6)
      let cox = cgg / ($w * $l) * 1e15
      set cox_v = $&cox
      remcirc

      echo "$kind $corner vth:$l $vth_v V" >> kit_params.txt
      echo "$kind $corner kp:$l $kp_v A/V2" >> kit_params.txt
      echo "$kind $corner lambda:$l $lambda_v 1/V" >> kit_params.txt
      echo "$kind $corner cgate:$l $cox_v fF/um2" >> kit_params.txt
      echo "$kind $corner n:$l $n_v 1" >> kit_params.txt
    end
  end
  let ci = ci + 1
end
.endc
.end
