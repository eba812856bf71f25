* ------------------------------------------------------------------------------
* loop_flat_core.spice: snare_core as Magic's extraction writes it
* ------------------------------------------------------------------------------
* xm1u is X3 and xm3u is X5, written source first. The cut moves only their
* gates, onto vg1_r1 and vg3_r3; X0 (M1) and X8, X9 (M3) keep theirs.
.subckt snare_core vdd vss rfin fb g1 d2 d3 dout out iref_mon pd
X0 xdrv_s2 xdrv_g1i vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X1 xmir_vcasr xmir_vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=2.18 pd=15.29 as=2.18 ps=15.29 w=15 l=1.5
X2 vg1 xmir_vcasr xmir_m1d vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 vss vg1 xmir_m1d vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 vg3 xmir_vcas3r xmir_m3d vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X5 vss vg3 xmir_m3d vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X6 xmir_vcas3r xmir_vcas3r xmir_s4r vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X7 vcas3 vcas3 xmir_s4l vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X8 xps_c3 g3 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X9 vss g3 xps_c3 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X10 dout vcas3 xps_c3 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X11 xmir_vcasr vg1 vss sky130_fd_pr__res_high_po_0p69 l=54
X12 vg1 vss sky130_fd_pr__cap_mim_m3_1 l=44.6 w=44.6
X13 vg3 vss sky130_fd_pr__cap_mim_m3_1 l=44.6 w=44.6
X14 vcas3 vss sky130_fd_pr__cap_mim_m3_1 l=44.6 w=44.6
Cw0 vss xmir_m3d 1.45833e-14
Cw1 vg1 xmir_m1d 2.02102e-15
Cw2 vg3 xmir_m3d 1.46673e-14
.ends snare_core
