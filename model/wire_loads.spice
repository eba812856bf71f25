* ------------------------------------------------------------------------------
* wire_loads.spice: leaf blocks with their estimated wire loads
* ------------------------------------------------------------------------------
* Only the model's block decks and its schematic chain include this file. The
* drawn leaves hold no wire load (LVS reads them); here each leaf is wrapped,
* and its inner nets are reached by their hierarchical names.
* MIM squares: 2.09 um is 10 fF, 2.55 um 15 fF, 3.2 um 23 fF, 2.2 um 11 fF and
* 1.6 um 6 fF, at 0.1 fF/um of route.

* ---- driver: 10 fF on each RF net ----------------------------------------------
.subckt driver_wl vdd vss rfin fb g1 vg1 vcas d2 d3
xleaf  vdd vss rfin fb g1 vg1 vcas d2 d3 driver
xwrfin rfin       vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xwfb   fb         vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xwfbr  xleaf.fbr  vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xwg1   g1         vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xwg1i  xleaf.g1i  vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xws2   xleaf.s2   vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xwd2   d2         vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
.ends driver_wl

* ---- interstage: g3 runs along M3's 125 um row ---------------------------------
.subckt interstage_wl vss d3 g3 vg3
xleaf vss d3 g3 vg3 interstage
xwd3  d3 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xwg3  g3 vss sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
.ends interstage_wl

* ---- power stage: c3 and dout strap the 125 um rows of M3 and M4 ---------------
.subckt power_stage_wl vdd vss g3 vcas3 dout out
xleaf  vdd vss g3 vcas3 dout out power_stage
xwc3   xleaf.c3 vss sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
xwdout dout     vss sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
xwout  out      vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
.ends power_stage_wl

* ---- bias mirror: lines about 200 um, inner nets about 60 um -------------------
.subckt bias_mirror_wl vdd vss vbp vbn vg1 vg3 vcas vcas3 iref_mon pd
xleaf   vdd vss vbp vbn vg1 vg3 vcas vcas3 iref_mon pd bias_mirror
xwvg1   vg1          vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwvcas  vcas         vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwvg3   vg3          vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwvcas3 vcas3        vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwmon   iref_mon     vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwvbpc  xleaf.vbpc   vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xwpx    xleaf.px     vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwp1    xleaf.p1     vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwm1d   xleaf.m1d    vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwvcasr xleaf.vcasr  vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwp3    xleaf.p3     vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwm3d   xleaf.m3d    vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwvc3r  xleaf.vcas3r vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xws4r   xleaf.s4r    vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xws4l   xleaf.s4l    vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwmc    xleaf.mc     vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
.ends bias_mirror_wl

* ---- reference: vbp and vbn about 200 um each ----------------------------------
.subckt bias_ref_wl vdd vss vbp vbn
xleaf vdd vss vbp vbn bias_ref
xwvbp vbp       vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwvbn vbn       vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xwns  xleaf.ns  vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwst  xleaf.st  vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
.ends bias_ref_wl
