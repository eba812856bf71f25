* ------------------------------------------------------------------------------
* block_wake.sp: bias and RF stages through pd's wake and sleep
* ------------------------------------------------------------------------------
* No RF: the drain currents of the two stages and the supply current, from zero
* supply. The reference starts in power-down, since only the cascode lines are
* cut, and pd falls after it has settled.

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/ip/ind_q10.spice"
.include "@ROOT@/model/wire_loads.spice"

* ---- supply, a ramp from zero --------------------------------------------------
vvss vss 0 0
vdd  vdd 0 pwl(0 0 @RAMP@ {vdd})
xref vdd vss vbp vbn bias_ref_wl
xmir vdd vss vbp vbn vg1 vg3 vcas vcas3 vdd pd bias_mirror_wl
@BYPASS@

* ---- pd through 200 ohm, a logic pad ------------------------------------------
vpad pad 0 pwl(0 0 @RAMP@ {vdd} @WAKE@ {vdd} @WAKE_END@ 0 @SLEEP@ 0 @SLEEP_END@ {vdd})
rpad pad pd 200

* ---- driver and power stage, 50 ohm at each end --------------------------------
r1   rfin vss 50
xdrv vdd vss rfin fb g1 vg1 vcas d2 d3 driver_wl
@XLG1@
@XL2@
@XL3@
xis  vss d3 g3 vg3 interstage_wl
xps  vdd vss g3 vcas3 dout out power_stage_wl
@XLD3@
@XLOUT@
rl   rfout vss 50

.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran @STEP@ @STOP@ 0 @STEP@
let ivdd = i(vdd)
let i1 = i(l.xl2.l1)
let i3 = i(l.xld3.l1)
wrdata block_wake.dat v(pd) ivdd i1 i3 v(vcas) v(vcas3)
.endc
.end
