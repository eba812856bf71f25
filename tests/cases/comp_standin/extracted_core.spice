* ------------------------------------------------------------------------------
* extracted_core.spice: the stand-in's snare_core, flattened as extracted
* ------------------------------------------------------------------------------
.subckt snare_core vdd vss rfin fb g1 d2 d2r d3 dout doutr out iref_mon
ixref_iref vdd vbn dc 100u
xxref_xmna vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xxref_xmnb vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xxref_xmpa vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xxmir_xmp1 vg1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xxmir_xmr1 vg1 vg1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxmir_xmp3 vg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=23.2 as=29 pd=161.16 ps=202.9
xxmir_xmr3 vg3 vg3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xxmir_xmpc vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xxmir_xrc vcas vss vss sky130_fd_pr__res_high_po w=1 l=43
xxmir_xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xxmir_xmmon iref_mon vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xxdrv_xcin rfin fb sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xxdrv_xrin fb xdrv_fbc vss sky130_fd_pr__res_high_po w=14 l=1
xxdrv_xcinb xdrv_fbc vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xxdrv_xrg g1 xdrv_g1i vss sky130_fd_pr__res_high_po w=10 l=0.5
xxdrv_xrb vg1 g1 vss sky130_fd_pr__res_high_po w=1 l=16
xxdrv_xm1 xdrv_s2 xdrv_g1i vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
xxdrv_xm2 d2 vcas xdrv_s2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
xxdrv_xrd d2 d2r vss sky130_fd_pr__res_high_po w=12 l=1.2
xxint_xcint d3 g3 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xxint_xrb vg3 g3 vss sky130_fd_pr__res_high_po w=1 l=16
xxpa_xm3 dout g3 vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
xxpa_xrd3 doutr vdd vss sky130_fd_pr__res_high_po w=60 l=0.8
xxpa_xcout dout out sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcbyp vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends snare_core
