* ------------------------------------------------------------------------------
* bias_ref.spice: constant-gm beta-multiplier reference with start-up
* ------------------------------------------------------------------------------
* gm of MNA = 2 (1 - 1/sqrt(K)) / R_S with K = 8, so every copy of I_ref has a gm
* that follows 1/R_S. I_ref = 64 uA at tt, 0.58x at ss_cold, 1.75x at ff_hot.

.subckt bias_ref vdd vss vbp vbn

* ---- NMOS pair and R_S -------------------------------------------------------
* unit 10/3 um, sigma Vth 0.6 mV; Vov 0.35 V so that I_ref R_S clears 0.2 V
xmna  vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* MNB: 8 units, separate instances, since copies made with m share one mismatch
* draw. K = 8, not 4, lowers Vov_A by 0.1 V for headroom at ss_cold.
xmnb1 vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=10 l=3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmnb2 vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=10 l=3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmnb3 vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=10 l=3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmnb4 vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=10 l=3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmnb5 vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=10 l=3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmnb6 vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=10 l=3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmnb7 vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=10 l=3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmnb8 vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=10 l=3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* R_S 3.35 kohm, the gain resistors' res_high_po; 2.85 um wide for 0.4% mismatch
xrs   ns vss vss sky130_fd_pr__res_high_po w=2.85 l=28.1

* ---- PMOS pair ---------------------------------------------------------------
* 1:1, the unit of every copy: W/L = 320 keeps Vsg near threshold for headroom at
* ss_cold; L = 1.5 um holds the copies' channel-length error near 2%
xmpa  vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=1.5 nf=32 ad=69.6 as=73.95 pd=489.28 ps=519.86
xmpb  vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=1.5 nf=32 ad=69.6 as=73.95 pd=489.28 ps=519.86

* ---- start-up ----------------------------------------------------------------
* At zero current MS1 pulls st up and MS3 pulls vbp down, so the zero state is no
* DC solution. Once vbn rises MS2 holds st near vss and MS3 leaks picoamps.
* MS1: long, weak pull-up, under 1 uA at ff_hot
xms1  st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MS2: senses vbn.
xms2  st vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MS3: the kick, from vbp to vss.
xms3  vbp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_ref
