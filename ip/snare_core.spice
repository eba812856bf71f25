* ------------------------------------------------------------------------------
* snare_core.spice: the drawn core, everything but the five inductors
* ------------------------------------------------------------------------------
* The leaf blocks are defined in their own files and supplied by signoff.

.subckt snare_core vdd vss rfin fb g1 d2 d3 dout out iref_mon pd

* ---- blocks ------------------------------------------------------------------
xref vdd vss vbp vbn bias_ref
xmir vdd vss vbp vbn vg1 vg3 vcas vcas3 iref_mon pd bias_mirror
xdrv vdd vss rfin fb g1 vg1 vcas d2 d3 driver
xis vss d3 g3 vg3 interstage
xps vdd vss g3 vcas3 dout out power_stage

* ---- supply bypass -----------------------------------------------------------
* 80 pF, a tenth straight on vdd and the rest behind RQ: 3.4 ohm damps the
* lead-bypass resonance near 0.6 GHz and keeps the pin's impedance low at
* 1.4 GHz, where L2 and LD3 share it and mu otherwise fell to 1.007
xcb1  vdd  vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=8
xcb2  vddq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=56
xrq   vdd vddq vss sky130_fd_pr__res_high_po w=5.73 l=0.55 m=30

* ---- bias-line bypass --------------------------------------------------------
* 4 pF each: 20 ns with the 5 kohm gate feeds, so no RF reaches the mirror;
* vcas and vcas3 are the cascodes' RF grounds
xcbg1 vg1  vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=4
xcbg3 vg3  vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=4
xcbc  vcas vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=4
xcbc3 vcas3 vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=4
.ends snare_core
