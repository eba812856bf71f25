* ------------------------------------------------------------------------------
* bias_mirror.spice: bias copies into replicas at their drain voltages
* ------------------------------------------------------------------------------
* A unit is one 2/0.15 um finger of the RF device: I1 = 74 x 1.25 I_ref and
* I3 = 96 x 4.5 I_ref, 5.9 mA and 27.6 mA at tt.

.subckt bias_mirror vdd vss vbp vbn vg1 vg3 vcas iref_mon

* ---- wide-swing cascode bias vbpc --------------------------------------------
* MPX: half-unit diode at the units' current density; RY/RX then hold the
* cascoded copies at Vsd = I_X RY, 0.17 V at ss_cold, just above their knee
xmpx  px px vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1.5 nf=16 ad=34.8 as=39.15 pd=244.64 ps=275.22
* RY 4.9 kohm, RX 9.5 kohm, I_X 48 uA at tt
xry   px vbpc vss sky130_fd_pr__res_high_po w=1.41 l=20
xrx   vbpc vss vss sky130_fd_pr__res_high_po w=1.41 l=40

* ---- R1: driver replica and vcas ---------------------------------------------
* MP1: one unit, 64 uA at tt, cascoded by MC1 (same W/L, L = 0.5 um)
xmp1  p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=1.5 nf=32 ad=69.6 as=73.95 pd=489.28 ps=519.86
xmc1  vg1 vbpc p1 vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* MPV: the last quarter unit, into vcas = vg1 + I_Q RC; its Vsd falls to 0.23 V at
* ss_hot, too little for a cascode, and its length error costs I1 only 0.5%
xmpv  vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1.5 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9
* RC 25 kohm, I_Q RC = 0.41 V at tt: trades M1's margin at ss_cold (0.15 V over
* Vdsat) against M2's Vds at ff_hot (0.37 V)
xrc   vcas vg1 vss sky130_fd_pr__res_high_po w=0.69 l=54
* stacked replica, vg1 on top like a diode; M1u carries 80 uA at M1's Vds
xm2u  vg1 vcas m1d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1u  m1d vg1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- R3: power-stage replica at M3's drain voltage ---------------------------
* RF = one unit resistor, 2.30 kohm = 96 x (23.7 + 0.3) ohm: the unit's drain
* d3r drops from vdd as M3's drain drops through R_D3 and LD3's rdc, at every
* corner and supply, because the unit carries 1/96 of I3.
xrf1  vdd d3r vss sky130_fd_pr__res_high_po w=2.85 l=18.94
xm3u  d3r vg3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Reference drop: I_K = I_ref / 2 through nine unit resistors in series (nine
* times RF), so vref3 = vdd - 9 I_K RF. Same units, so the ratio is exact.
xrk1  vdd rk1 vss sky130_fd_pr__res_high_po w=2.85 l=18.94
xrk2  rk1 rk2 vss sky130_fd_pr__res_high_po w=2.85 l=18.94
xrk3  rk2 rk3 vss sky130_fd_pr__res_high_po w=2.85 l=18.94
xrk4  rk3 rk4 vss sky130_fd_pr__res_high_po w=2.85 l=18.94
xrk5  rk4 rk5 vss sky130_fd_pr__res_high_po w=2.85 l=18.94
xrk6  rk5 rk6 vss sky130_fd_pr__res_high_po w=2.85 l=18.94
xrk7  rk6 rk7 vss sky130_fd_pr__res_high_po w=2.85 l=18.94
xrk8  rk7 rk8 vss sky130_fd_pr__res_high_po w=2.85 l=18.94
xrk9  rk8 vref3 vss sky130_fd_pr__res_high_po w=2.85 l=18.94
* MNK: half of MNA, 32 uA; vref3 (0.76-1.32 V) is near vbn, so no cascode
xmnk  vref3 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* amplifier: vg3 settles where the unit carries 9 I_K = 4.5 I_ref; 40/1 um, near
* weak inversion for a common mode down to 0.76 V at ss_hot, offset 0.75 mV sigma
xmaa  ad d3r tl vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmab  vg3 vref3 tl vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* tail 32 uA, 2:1 from MNL, Vdsat 0.1 V for a tail node down to 0.15 V at ss_hot;
* load MPL, half the tail, so the pair balances at zero input
xmpq  vbl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1.5 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9
xmnl  vbl vbl vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmnt  tl vbl vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmpl  vg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1.5 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9
* RA 28 kohm: MAA's drain near vg3, so the pair's Vds match
xra   vdd ad vss sky130_fd_pr__res_high_po w=0.69 l=60
* CC 1 pF: vg3 is the dominant pole, and the loop stays stable without the core's
* 4 pF bypass; the unit's drain node sits near 2 GHz
xcc   vg3 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---- I_ref monitor -----------------------------------------------------------
* MNM equal to MNA; MNMC holds its drain within 0.3 V of vbn at any pin voltage,
* so the monitor reads I_ref within 1%
xmnm  mc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmnmc iref_mon vdd mc vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bias_mirror
