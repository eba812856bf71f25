* ------------------------------------------------------------------------------
* bias_mirror.spice: bias copies, stacked replicas, cascode line drivers
* ------------------------------------------------------------------------------
* A unit is one 2/0.15 um finger of the RF device: I1 = 74 x 1.25 I_ref and
* I3 = 256 x 1.75 I_ref, 5.9 mA and 28.7 mA at tt. Each replica's cascode gate
* (vcasr, vcas3r) comes from a branch of its own; the RF lines (vcas, vcas3)
* come from scaled copies of those branches, which pd cuts.

.subckt bias_mirror vdd vss vbp vbn vg1 vg3 vcas vcas3 iref_mon pd

* ---- pd buffer ---------------------------------------------------------------
* two inverters: pdb (high when active) and pdi (high in power-down); the
* input is 2.2 fF of gate, and pdi drives 0.2 pF of switch gates in 0.2 ns
xmpi1 pdb pd  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmni1 pdb pd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpi2 pdi pdb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmni2 pdi pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- wide-swing cascode bias vbpc --------------------------------------------
* MPX: half-unit diode at the units' current density; RY/RX then hold the
* cascoded copies at Vsd = I_X RY, 0.17 V at ss_cold, just above their knee
xmpx  px px vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1.5 nf=16 ad=34.8 as=39.15 pd=244.64 ps=275.22
* RY 4.9 kohm, RX 9.5 kohm, I_X 48 uA at tt
xry   px vbpc vss sky130_fd_pr__res_high_po w=1.41 l=20
xrx   vbpc vss vss sky130_fd_pr__res_high_po w=1.41 l=40

* ---- R1: driver replica, vcasr and vcas --------------------------------------
* MP1: one unit, cascoded by MC1; with the quarter unit that returns through
* RC, M1u carries 1.25 I_ref at M1's Vds
xmp1  p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=1.5 nf=32 ad=69.6 as=73.95 pd=489.28 ps=519.86
xmc1  vg1 vbpc p1 vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* MPV: a quarter unit; vcasr = vg1 + I_Q RC, 0.41 V over vg1 at tt. Its Vsd
* falls to 0.23 V at ss_hot, too little for a cascode, and the length error
* costs I1 only 0.5%.
xmpv  vcasr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1.5 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9
* RC 25 kohm: trades M1's margin at ss_cold (0.15 V over Vdsat) against M2's Vds
xrc   vcasr vg1 vss sky130_fd_pr__res_high_po w=0.69 l=54
* stacked replica, vg1 on top like a diode; M1u carries 80 uA at M1's Vds
xm2u  vg1 vcasr m1d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1u  m1d vg1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- R3: power-stage replica -------------------------------------------------
* MP3: 1.75 units, cascoded by MC3, into the stack's top; 1.75 rather than
* 1.5 keeps the gain change at 2 dBm out within 0.5 dB at ss_cold
xmp3  p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=840 l=1.5 nf=56 ad=121.8 as=126.15 pd=857.36 ps=887.94
xmc3  vg3 vbpc p3 vdd sky130_fd_pr__pfet_01v8 w=280 l=0.5 nf=28 ad=40.6 as=43.5 pd=288.12 ps=308.7
* stacked replica: M4u under vcas3r holds M3u at M3's Vds (Vs4), vg3 on top
xm4u  vg3 vcas3r m3d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3u  m3d vg3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- vcas3r: the power stage replica's cascode gate ----------------------------
* A copy of 1.5 I_ref into a unit diode MG near M4's density,
* whose source sits on a divider from vdd, so vcas3 = Vgs4 + Vs4 with
* Vs4 = 0.28 vdd + 1.5 I_ref (RV // RG): 0.41-0.50 V at 1.62 V, 0.62-0.67 V
* at 1.98 V. Vs4 rises with vdd because M4's peak Vds is vdd + swing - Vs4,
* and stays under vg3 less M4u's knee so that the replica stack holds.
* RV 3.4 kohm, RG 1.34 kohm
xmpg  vcas3r vbp vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=1.5 nf=48 ad=104.4 as=108.75 pd=734.88 ps=765.46
xmg   vcas3r vcas3r s4r vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrv   vdd s4r vss sky130_fd_pr__res_high_po w=1.41 l=13.5
xrg   s4r vss vss sky130_fd_pr__res_high_po w=1.41 l=4.5

* ---- vcas line driver ---------------------------------------------------------
* A replica of the vcasr branch at 20 times its current: MPL's 5 units into
* RL = RC / 20 and a four-finger copy of the R1 stack, so vcas = vgl + 5 I_ref
* RL equals vcasr. The 320 uA (186 uA at ss_cold) charge the 4 pF line in
* 26 ns at wake, and the line's source resistance is RL + 1/gm, 1.7 kohm.
xmpl  pl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=380 l=0.5 nf=38 ad=55.1 as=58 pd=391.02 ps=411.6
* MSL: cuts the copy in power-down, 20 mV at 560 uA (ff_hot)
xmsl  vcas pdi pl vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* RL 1.3 kohm, four 0.69 um units like RC's
xrl   vcas vgl vss sky130_fd_pr__res_high_po w=0.69 l=9.9 m=4
xm2l  vgl vcas m1l vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm1l  m1l vgl vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* MNL: holds the line at vss in power-down, so M2 cuts I1
xmnl  vcas pdi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- vcas3 line driver --------------------------------------------------------
* The vcas3r branch at three times its current: 4.5 units into a three-finger
* MGL over the same divider in three parallel units, so vcas3 equals vcas3r.
* 290 uA (167 uA at ss_cold) charge the line in 29 ns at wake.
xmpgl pg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=340 l=0.5 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44
* MSG: cuts the copy in power-down
xmsg  vcas3 pdi pg vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmgl  vcas3 vcas3 s4l vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
xrvl  vdd s4l vss sky130_fd_pr__res_high_po w=1.41 l=13.5 m=3
* RGL 0.16 um shorter than three RG units for MNSG's 11 ohm
xrgl  s4l s4g vss sky130_fd_pr__res_high_po w=1.41 l=4.34 m=3
* MNSG: cuts the divider's 1.1 mA in power-down
xmnsg s4g pdb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* MNG: holds the line at vss in power-down, so M4 cuts I3
xmng  vcas3 pdi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- I_ref monitor -----------------------------------------------------------
* MNM equal to MNA; MNMC holds its drain within 0.3 V of vbn at any pin voltage,
* so the monitor reads I_ref within 1%
xmnm  mc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmnmc iref_mon vdd mc vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bias_mirror
