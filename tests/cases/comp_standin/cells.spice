* ------------------------------------------------------------------------------
* cells.spice: leaf cells of the comp stand-in, not the IP
* ------------------------------------------------------------------------------
* A small class-A amplifier with the IP's ports and stress node names; its ideal
* reference and divider are allowed in a stand-in only. Nearly linear at 2 dBm out,
* G - S21 about -0.2 dB.

* bias_ref: 100 uA, copied 1:1 into the PMOS diode
.subckt bias_ref vdd vss vbp vbn
iref vdd vbn dc 100u
xmna vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpa vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends bias_ref

* bias_mirror: PMOS copies into diode replicas of M1 and M3, into vcas, vcas3 and the
* monitor
.subckt bias_mirror vdd vss vbp vbn vg1 vg3 vcas vcas3 iref_mon
* MP1: 1.5 x I_ref into the 1 um replica; M1 has 60 units: I1 about 6.8 mA
xmp1 vg1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmr1 vg1 vg1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MP3: 6 x I_ref into the 4 um replica; M3 has 64 units at a lower Vds: I3 about 30 mA
xmp3 vg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=6 ad=17.4 as=23.2 pd=120.87 ps=162.32
xmr3 vg3 vg3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vcas: I_ref into about 15 kohm, 1.54 V, bypassed by 1.8 pF
xmpc vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrc vcas vss vss sky130_fd_pr__res_high_po w=1 l=55
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* vcas3: a divider from vdd, 1.68 V, so that M4's source sits near 0.5 V
xrv3 vdd vcas3 vss sky130_fd_pr__res_high_po w=1 l=2.2
xrc3 vcas3 vss vss sky130_fd_pr__res_high_po w=1 l=48
xccas3 vcas3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmmon iref_mon vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bias_mirror

* driver: 53 ohm input shunt, M1 under the cascode M2, R_D about 110 ohm; d3 only
* passes through
.subckt driver vdd vss rfin fb g1 vg1 vcas d2 d3
xcin rfin fb sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrin fb fbc vss sky130_fd_pr__res_high_po w=14 l=1
xcinb fbc vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrg g1 g1i vss sky130_fd_pr__res_high_po w=10 l=0.5
xrb vg1 g1 vss sky130_fd_pr__res_high_po w=1 l=16
xm1 s2 g1i vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
xm2 d2 vcas s2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
xrd d2 vdd vss sky130_fd_pr__res_high_po w=12 l=2.6
.ends driver

* interstage: CINT 2 pF and the vg3 feed
.subckt interstage vss d3 g3 vg3
xcint d3 g3 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrb vg3 g3 vss sky130_fd_pr__res_high_po w=1 l=16
.ends interstage

* power_stage: M3 256 um under the cascode M4, R_LD 300 ohm, COUT 4 pF
.subckt power_stage vdd vss g3 vcas3 dout out
xm3 c3 g3 vss vss sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=38.28 pd=274.56 ps=283.14
xm4 dout vcas3 c3 vss sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.12 as=38.28 pd=274.56 ps=283.14
xrld dout vdd vss sky130_fd_pr__res_high_po w=5.73 l=4
xcout dout out sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends power_stage
