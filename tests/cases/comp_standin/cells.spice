* ------------------------------------------------------------------------------
* cells.spice: leaf cells of the comp stand-in, not the IP
* ------------------------------------------------------------------------------
* A small class-A amplifier with the IP's ports and stress node names; its ideal
* reference is allowed in a stand-in only. Linear at 2 dBm out, G - S21 -0.1 dB.

* bias_ref: 100 uA, copied 1:1 into the PMOS diode
.subckt bias_ref vdd vss vbp vbn
iref vdd vbn dc 100u
xmna vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpa vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends bias_ref

* bias_mirror: PMOS copies into diode replicas of M1 and M3, into vcas and the monitor
.subckt bias_mirror vdd vss vbp vbn vg1 vg3 vcas iref_mon
* MP1: 1.5 x I_ref into the 1 um replica; M1 has 60 units: I1 about 6.8 mA
xmp1 vg1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmr1 vg1 vg1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MP3: 8 x I_ref into the 4 um replica; M3 has 32 units at a higher Vds: I3 about 25 mA
xmp3 vg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=23.2 as=29 pd=161.16 ps=202.9
xmr3 vg3 vg3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vcas: I_ref into about 14 kohm, 1.33 V, bypassed by 1.8 pF
xmpc vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrc vcas vss vss sky130_fd_pr__res_high_po w=1 l=43
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmmon iref_mon vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bias_mirror

* driver: 53 ohm input shunt, M1 under the cascode M2, R_D 70 ohm; d3 only passes through
.subckt driver vdd vss rfin fb g1 vg1 vcas d2 d2r d3
xcin rfin fb sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrin fb fbc vss sky130_fd_pr__res_high_po w=14 l=1
xcinb fbc vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrg g1 g1i vss sky130_fd_pr__res_high_po w=10 l=0.5
xrb vg1 g1 vss sky130_fd_pr__res_high_po w=1 l=16
xm1 s2 g1i vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
xm2 d2 vcas s2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
xrd d2 d2r vss sky130_fd_pr__res_high_po w=12 l=1.2
.ends driver

* interstage: CINT 2 pF and the vg3 feed
.subckt interstage vss d3 g3 vg3
xcint d3 g3 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrb vg3 g3 vss sky130_fd_pr__res_high_po w=1 l=16
.ends interstage

* power_stage: M3 128 um, R_D3 11 ohm, COUT 4 pF
.subckt power_stage vdd vss g3 dout doutr out
xm3 dout g3 vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
xrd3 doutr vdd vss sky130_fd_pr__res_high_po w=60 l=0.8
xcout dout out sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends power_stage
