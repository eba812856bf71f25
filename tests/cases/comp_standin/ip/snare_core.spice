* ------------------------------------------------------------------------------
* snare_core.spice: the stand-in's core, five leaf cells and a bypass
* ------------------------------------------------------------------------------
* pd is a port alone: the stand-in has no power-down
.subckt snare_core vdd vss rfin fb g1 d2 d3 dout out iref_mon pd
xref vdd vss vbp vbn bias_ref
xmir vdd vss vbp vbn vg1 vg3 vcas vcas3 iref_mon bias_mirror
xdrv vdd vss rfin fb g1 vg1 vcas d2 d3 driver
xint vss d3 g3 vg3 interstage
xps vdd vss g3 vcas3 dout out power_stage
xcbyp vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends snare_core
