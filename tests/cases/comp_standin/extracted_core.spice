* ------------------------------------------------------------------------------
* extracted_core.spice: the stand-in's snare_core, flattened as extracted
* ------------------------------------------------------------------------------
* Devices are renumbered and inner nets renamed INSTANCE_NET; M3 and M4 are each
* split into two lines of 32 fingers, one of them written source first.
* pd is a port alone: the stand-in has no power-down
.subckt snare_core vdd vss rfin fb g1 d2 d3 dout out iref_mon pd
I0 vdd vbn dc 100u
X0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
X1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
X2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
X3 vg1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
X4 vg1 vg1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X5 vg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=6 ad=17.4 as=23.2 pd=120.87 ps=162.32
X6 vg3 vg3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X7 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
X8 vcas vss vss sky130_fd_pr__res_high_po w=1 l=55
X9 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X10 vdd vcas3 vss sky130_fd_pr__res_high_po w=1 l=2.2
X11 vcas3 vss vss sky130_fd_pr__res_high_po w=1 l=48
X12 vcas3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X13 iref_mon vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
X14 rfin fb sky130_fd_pr__cap_mim_m3_1 w=40 l=40
X15 fb xdrv_fbc vss sky130_fd_pr__res_high_po w=14 l=1
X16 xdrv_fbc vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
X17 g1 xdrv_g1i vss sky130_fd_pr__res_high_po w=10 l=0.5
X18 vg1 g1 vss sky130_fd_pr__res_high_po w=1 l=16
X19 xdrv_s2 xdrv_g1i vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
X20 d2 vcas xdrv_s2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
X21 d2 vdd vss sky130_fd_pr__res_high_po w=12 l=2.6
X22 d3 g3 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
X23 vg3 g3 vss sky130_fd_pr__res_high_po w=1 l=16
X24 vss g3 xps_c3 vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.14 pd=137.28 ps=141.57
X25 xps_c3 g3 vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.14 pd=137.28 ps=141.57
X26 xps_c3 vcas3 dout vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.14 pd=137.28 ps=141.57
X27 dout vcas3 xps_c3 vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.14 pd=137.28 ps=141.57
X28 dout vdd vss sky130_fd_pr__res_high_po w=5.73 l=4
X29 dout out sky130_fd_pr__cap_mim_m3_1 w=45 l=45
X30 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends snare_core
