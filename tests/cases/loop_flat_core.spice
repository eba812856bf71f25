* ------------------------------------------------------------------------------
* loop_flat_core.spice: snare_core as Magic's extraction writes it
* ------------------------------------------------------------------------------
* xmaa is X1 to X4, two written source first; xm1u is X7. The cut moves only
* their gates, onto xmir_d3r_r3 and vg1_r1.
.subckt snare_core vdd vss rfin fb g1 d2 d2r d3 dout doutr out iref_mon
X0 vg3 xmir_vref3 xmir_tl vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X1 xmir_ad xmir_d3r xmir_tl vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1
X2 xmir_tl xmir_d3r xmir_ad vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X3 xmir_ad xmir_d3r xmir_tl vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X4 xmir_tl xmir_d3r xmir_ad vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=1
X5 xmir_tl xmir_vref3 vg3 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X6 vg1 vcas xmir_m1d vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X7 xmir_m1d vg1 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X8 xmir_d3r vg3 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X9 xmir_ad vdd vss sky130_fd_pr__res_high_po_0p69 l=60
X10 xmir_d3r vdd vss sky130_fd_pr__res_high_po_2p85 l=18.94
X11 vg1 vcas vss sky130_fd_pr__res_high_po_0p69 l=54
X12 vg1 vss sky130_fd_pr__cap_mim_m3_1 l=44.6 w=44.6
X13 vg3 vss sky130_fd_pr__cap_mim_m3_1 l=44.6 w=44.6
Cw0 vss xmir_d3r 1.45833e-14
Cw1 xmir_ad xmir_d3r 2.76994e-15
Cw2 vg1 xmir_m1d 2.02102e-15
Cw3 vg3 xmir_d3r 1.46673e-14
.ends snare_core
