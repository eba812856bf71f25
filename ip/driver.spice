* driver: cascode common-source driver with the leading-feedback input match
* (architecture, "The idea in one paragraph"; reference "Design of High Efficient Power
* Amplifier with Wide-Band Input Matching Technique for UWB Wireless Applications",
* section 2.1: Z_in = Z_g // Z_F_in). The RF_F/C_F shunt feedback is taken from d3 and
* enters at fb, ahead of the gate inductor LG1 (external, fb to g1), so the input sees the
* gate branch in parallel with Z_F / (1 - A_v). R_D with L2 (external, d2r to vdd) is a
* shunt-peaked load; L3 (external, d2 to d3) splits M2's drain capacitance from the
* interstage's, the L2/L3 divider of the reference.
* Mid-band gain and R_in rest on gm1 x R_D and gm1 x R_F: gm1 follows the constant-gm
* reference (1/R_S, same res_high_po), so both products hold over process and temperature.
*
* MOS diffusions by the kit's symbol convention for nf fingers of W/nf each:
* ad = int((nf+1)/2)*W/nf*0.29, as = int((nf+2)/2)*W/nf*0.29,
* pd = 2*int((nf+1)/2)*(W/nf+0.29), ps = 2*int((nf+2)/2)*(W/nf+0.29).
* res_high_po of w = 5.73 um: R = 73 ohm (head) + 56.6 ohm/um x l at tt (simulated).
.subckt driver vdd vss rfin fb g1 vg1 vcas d2 d2r d3
* CIN, 2.08 pF (w = l = 32.1 um): DC block; -j19 ohm at 4 GHz, absorbed in the match
xcin rfin fb sky130_fd_pr__cap_mim_m3_1 w=32.1 l=32.1
* R_F + C_F from d3 to fb: R_F = 185 ohm sets R_in = (R_F + R_L) / (1 + gm1 R_L) near
* 50 ohm with the driver's |A_v| of about 3; C_F = 0.5 pF (w = l = 15.66 um) blocks DC
* and, with R_F, rolls the feedback off below the band
xrf d3 fbr vss sky130_fd_pr__res_high_po w=5.73 l=1.98
xcf fbr fb sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* R_GS, 43 ohm (three 129 ohm units in parallel): damps the LG1-Cgs1 series resonance
* (about 16 GHz) so that the loop through R_F keeps mu above 1 out of band
xrgs1 g1 g1i vss sky130_fd_pr__res_high_po w=5.73 l=1
xrgs2 g1 g1i vss sky130_fd_pr__res_high_po w=5.73 l=1
xrgs3 g1 g1i vss sky130_fd_pr__res_high_po w=5.73 l=1
* gate bias feed from the mirror's R1 replica, 5.2 kohm: far above the 50 ohm level
xrb vg1 g1i vss sky130_fd_pr__res_high_po w=0.69 l=10
* M1: 74 fingers of 2 um, L = 0.15 um; I1 = 5.9 mA at tt (79 uA a finger, gm/Id 7.5),
* gm1 = 44 mS; Cgg1 = 0.12 pF, so LG1-Cgs1 sits far above 4.8 GHz.
* Fingers equal to the R1 replica's unit (w = 2, nf = 1) in bias_mirror.
xm1 s2 g1i vss vss sky130_fd_pr__nfet_01v8 w=148 l=0.15 nf=74 ad=21.46 as=22.04 pd=169.46 ps=174.04
* M2: cascode, same size; gate at vcas (bypassed in the core) holds M1's drain at the R1
* replica's drain voltage, and cuts Cgd1's Miller multiplication
xm2 d2 vcas s2 vss sky130_fd_pr__nfet_01v8 w=148 l=0.15 nf=74 ad=21.46 as=22.04 pd=169.46 ps=174.04
* R_D = 110 ohm (l = 0.647): I1 R_D = 0.66 V <= 0.75 V, leaving M2 headroom at 1.62 V
xrd d2 d2r vss sky130_fd_pr__res_high_po w=5.73 l=0.647
* wire loads, 10 fF each on the RF nets (w = l = 2.09 um)
xwrfin rfin vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ wire load
xwfb fb vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ wire load
xwfbr fbr vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ wire load
xwg1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ wire load
xwg1i g1i vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ wire load
xws2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ wire load
xwd2 d2 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ wire load
xwd2r d2r vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ wire load
.ends driver
