* second simulation of the kit parameters at one point, tt 27 C
* usage: ngspice -D pdk=PDK -D kind=KIND -D l=L -D s=1|-1 -D vth=VTH -b kit_check.sp
* prints check lines: name value
.control
setcs lib = "$pdk/sky130A/libs.tech/combined/continuous"
circbyline * kit check $kind $l
circbyline .param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
circbyline .include $lib/parameters_fet_tt.spice
circbyline .include $lib/parameters_res_nom.spice
circbyline .include $lib/parameters_cap_nom.spice
circbyline .include $lib/models_global.spice
circbyline .include $lib/models_fet.spice
circbyline .temp 27
circbyline Vd d 0 $s
circbyline Vg g 0 0
circbyline Xm d g 0 0 sky130_fd_pr__$kind W=10 L=$l
circbyline .end

* operating points at fixed gate voltages
foreach dv 0 0.25 0.45 -0.3 -0.2
  let vg = ($vth + $dv) * $s
  alter vg dc = $&vg
  op
  let id = abs(i(vd))
  echo "check id_at $dv $&id"
end

* output conductance at Vth + 0.3 V, |VDS| = 1.5 V
let vg = ($vth + 0.3) * $s
alter vg dc = $&vg
let vds1 = 1.5 * $s
alter vd dc = $&vds1
op
let id = abs(i(vd))
echo "check id_sat $&id"
let vds2 = 1.6 * $s
alter vd dc = $&vds2
op
let id2 = abs(i(vd))
echo "check id_sat2 $&id2"
.endc
.end
