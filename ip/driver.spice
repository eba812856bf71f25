* ------------------------------------------------------------------------------
* driver.spice: cascode driver with the leading-feedback input match
* ------------------------------------------------------------------------------
* The R_F/C_F feedback from d3 enters at fb, ahead of the off-core gate inductor
* LG1, so the input sees the gate branch in parallel with Z_F / (1 - A_v).
* res_high_po w = 5.73: R = 73 ohm + 56.6 ohm/um x l at tt.

.subckt driver vdd vss rfin fb g1 vg1 vcas d2 d3

* ---- input DC block ----------------------------------------------------------
* CIN 7.3 pF: -j5.5 ohm at 4 GHz, so the MIM corner barely moves the match;
* bottom plate on rfin, the 50 ohm side
xcin  fb rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

* ---- shunt feedback, d3 to fb ------------------------------------------------
* R_F 167 ohm: R_in = (R_F + R_L) / (1 + gm1 R_L) near 50 ohm
xrf   d3 fbr vss sky130_fd_pr__res_high_po w=5.73 l=1.66
* C_F 4.8 pF, four units: -j8 ohm at 4 GHz, small beside R_F, so the tank at
* d2 turns the feedback's phase little over the band; below it the feedback
* still gives the input a real part, which holds mu above 1
xcf   fbr fb sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 m=4

* ---- gate damping and bias feed ----------------------------------------------
* R_GS 35 ohm: damps the LG1-Cgs1 resonance near 8 GHz; l = 0.55 um is the
* least that Magic passes
xrgs  g1 g1i vss sky130_fd_pr__res_high_po w=5.73 l=0.55 m=3
* 5.2 kohm from the R1 replica's gate line, far above the 50 ohm level
xrb   vg1 g1i vss sky130_fd_pr__res_high_po w=0.69 l=10

* ---- cascode pair ------------------------------------------------------------
* M1: 74 fingers equal to the R1 replica's unit, 81 uA each at tt, gm1 44 mS
xm1   s2 g1i vss vss sky130_fd_pr__nfet_01v8 w=148 l=0.15 nf=74 ad=21.46 as=22.04 pd=169.46 ps=174.04
* M2: same size; vcas holds M1's drain at the replica's and cuts Cgd1's Miller
xm2   d2 vcas s2 vss sky130_fd_pr__nfet_01v8 w=148 l=0.15 nf=74 ad=21.46 as=22.04 pd=169.46 ps=174.04

* ---- load --------------------------------------------------------------------
* R_D 82 ohm, two units from d2 to vdd, beside the off-core L2 that carries I1,
* so no DC drops across it; with L2 and d2's capacitance a tank near the band
* centre whose low Q keeps the input match from moving with the C corner
xrd   d2 vdd vss sky130_fd_pr__res_high_po w=5.73 l=1.6 m=2
.ends driver
