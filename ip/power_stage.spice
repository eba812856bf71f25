* power_stage: common-source class-A power stage with a shunt-peaking load and a series
* LC output match (reference "Design of High Efficient Power Amplifier ...", section 2.3).
* LD3 (external, doutr to dout) and R_D3 (doutr to vdd) are the shunt-peaking load; COUT
* (dout to out) and LOUT (external, out to rfout) the series output match.
*
* MOS diffusions by the kit's symbol convention (see driver.spice).
.subckt power_stage vdd vss g3 dout doutr out
* M3: 80 fingers of 2 um, L = 0.15 um, at its own current density (design review R6):
* I3 = 23 mA at tt (290 uA a finger, gm/Id about 3.2), gm3 about 74 mS; a small gate
* (Cgg about 0.13 pF) keeps the d3 pole above the band. Sized for class A at ss_cold,
* where the constant-gm law leaves about 0.57x of the current (design review R3).
* Fingers equal to the R3 replica's unit (w = 2, nf = 1) in bias_mirror.
xm3 dout g3 vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.78
* R_D3 = 16 ohm (eight 129 ohm units in parallel, 5.73 x 1 um): with LD3's own 17.6 ohm
* it drops I3 x 34 ohm, so M3's drain sits 0.4 V or more below vdd and its peak at 2 dBm
* out stays under 1.95 V at ff, 1.98 V (design review R4)
xrd3a doutr vdd vss sky130_fd_pr__res_high_po w=5.73 l=1
xrd3b doutr vdd vss sky130_fd_pr__res_high_po w=5.73 l=1
xrd3c doutr vdd vss sky130_fd_pr__res_high_po w=5.73 l=1
xrd3d doutr vdd vss sky130_fd_pr__res_high_po w=5.73 l=1
xrd3e doutr vdd vss sky130_fd_pr__res_high_po w=5.73 l=1
xrd3f doutr vdd vss sky130_fd_pr__res_high_po w=5.73 l=1
xrd3g doutr vdd vss sky130_fd_pr__res_high_po w=5.73 l=1
xrd3h doutr vdd vss sky130_fd_pr__res_high_po w=5.73 l=1
* COUT, 4.04 pF (w = l = 44.8 um): DC block, series-resonant with LOUT above the band
xcout dout out sky130_fd_pr__cap_mim_m3_1 w=44.8 l=44.8
* wire loads, 10 fF each (w = l = 2.09 um)
xwdout dout vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ wire load
xwdoutr doutr vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ wire load
xwout out vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ wire load
.ends power_stage
