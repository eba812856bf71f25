* comp bench stand-in: the leaf cells (bias_ref bias_mirror driver interstage power_stage).
* Written by the snare-band project as a stand-in for testing benches/comp.py, not the IP:
* a small class-A two-stage amplifier of kit devices with the IP's ports and the names of
* the stress nodes (M1 g1i/s2 in xdrv, vcas and g3 in the core, d2 and dout above it).
* Its reference is an ideal current source, allowed in a stand-in only. tests/test_comp.py
* edits copies of it: MP3 narrowed (compression), the reference at 0 (dead bias), a model
* name broken (ngspice error). Linear at 2 dBm out: G - S21 about -0.1 dB at tt.

* bias_ref: 100 uA into a long diode; a 1:1 copy into the PMOS diode gives vbp.
.subckt bias_ref vdd vss vbp vbn
iref vdd vbn dc 100u
xmna vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpa vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends bias_ref

* bias_mirror: PMOS copies of I_ref into diode replicas of M1 (1 um unit) and M3 (4 um
* unit), into the resistor that sets vcas, and a 1:1 NMOS monitor sink on iref_mon.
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

* driver: CIN, a DC-blocked 53 ohm shunt at the input, the bias feed vg1 -> g1 (5.6 kohm),
* a 58 ohm gate resistor g1 -> g1i, M1 under the cascode M2 (inner node s2), R_D about
* 70 ohm from d2 to d2r. d3 only passes through (L3 is outside the core).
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

* interstage: CINT 2 pF from d3 to g3, bias feed vg3 -> g3 (5.6 kohm).
.subckt interstage vss d3 g3 vg3
xcint d3 g3 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrb vg3 g3 vss sky130_fd_pr__res_high_po w=1 l=16
.ends interstage

* power_stage: M3 common source (128 um), R_D3 about 11 ohm from doutr to vdd, COUT 4 pF.
.subckt power_stage vdd vss g3 dout doutr out
xm3 dout g3 vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
xrd3 doutr vdd vss sky130_fd_pr__res_high_po w=60 l=0.8
xcout dout out sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends power_stage
