* ------------------------------------------------------------------------------
* wire_loads.spice: leaf blocks with their estimated wire loads
* ------------------------------------------------------------------------------
* Only the model's block decks and its schematic chain include this file. The
* drawn leaves hold no wire load (LVS reads them); here each leaf is wrapped,
* and its inner nets are reached by their hierarchical names.

* ---- driver: 10 fF on each RF net ----------------------------------------------
.subckt driver_wl vdd vss rfin fb g1 vg1 vcas d2 d2r d3
xleaf  vdd vss rfin fb g1 vg1 vcas d2 d2r d3 driver
xwrfin rfin       vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xwfb   fb         vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xwfbr  xleaf.fbr  vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xwg1   g1         vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xwg1i  xleaf.g1i  vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xws2   xleaf.s2   vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xwd2   d2         vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xwd2r  d2r        vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
.ends driver_wl

* ---- interstage ----------------------------------------------------------------
.subckt interstage_wl vss d3 g3 vg3
xleaf vss d3 g3 vg3 interstage
xwd3  d3 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xwg3  g3 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
.ends interstage_wl

* ---- power stage ---------------------------------------------------------------
.subckt power_stage_wl vdd vss g3 dout doutr out
xleaf   vdd vss g3 dout doutr out power_stage
xwdout  dout  vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xwdoutr doutr vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xwout   out   vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
.ends power_stage_wl

* ---- bias mirror: 0.1 fF/um of route -------------------------------------------
.subckt bias_mirror_wl vdd vss vbp vbn vg1 vg3 vcas iref_mon
xleaf  vdd vss vbp vbn vg1 vg3 vcas iref_mon bias_mirror
xwvg1  vg1          vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwvcas vcas         vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwvg3  vg3          vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwmon  iref_mon     vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwvbpc xleaf.vbpc   vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xwpx   xleaf.px     vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwp1   xleaf.p1     vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwm1d  xleaf.m1d    vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwd3r  xleaf.d3r    vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwrk1  xleaf.rk1    vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwrk2  xleaf.rk2    vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwrk3  xleaf.rk3    vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwrk4  xleaf.rk4    vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwrk5  xleaf.rk5    vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwrk6  xleaf.rk6    vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwrk7  xleaf.rk7    vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwrk8  xleaf.rk8    vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwvref xleaf.vref3  vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwvbl  xleaf.vbl    vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwad   xleaf.ad     vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwtl   xleaf.tl     vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwmc   xleaf.mc     vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
.ends bias_mirror_wl

* ---- reference: vbp and vbn about 200 um each ----------------------------------
.subckt bias_ref_wl vdd vss vbp vbn
xleaf vdd vss vbp vbn bias_ref
xwvbp vbp       vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwvbn vbn       vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwns  xleaf.ns  vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwst  xleaf.st  vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
.ends bias_ref_wl
