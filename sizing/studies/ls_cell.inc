* lemgen issue 6: enable level shifter under study (shared by the case1 decks)
*
* Cross-coupled thick-oxide level shifter, VDDL domain -> VIN domain.
*   MNA  nfet_g5v0d10v5 W 4 L 0.5, gate EN,  drain OUTB
*   MNB  nfet_g5v0d10v5 W 4 L 0.5, gate ENB, drain OUT
*   MPA  pfet_g5v0d10v5 W 1 L 0.5, VIN -> OUTB, gate OUT
*   MPB  pfet_g5v0d10v5 W 1 L 0.5, VIN -> OUT,  gate OUTB
*   ENB from a thin-oxide inverter on VDDL (nfet_01v8 W 1 / pfet_01v8 W 2, L 0.15)
* Convention: OUT is the drain of the pull-down driven by ENB, so
*   EN high -> OUTB pulled low -> OUT = VIN   (OUT high means EN high).
* Thin-oxide pfet n-well on VDDL; thick pfet n-well on VIN; p-bodies on GND.
.subckt ls_en vin vddl en out outb
XMA  outb en  0   0   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XMB  out  enb 0   0   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XPA  outb out vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XPB  out  outb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XIN  enb  en  0   0    sky130_fd_pr__nfet_01v8 w=1 l=0.15
XIP  enb  en  vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends ls_en
