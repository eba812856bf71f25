* ------------------------------------------------------------------------------
* block_driver.sp: driver block run of the model bench
* ------------------------------------------------------------------------------

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/ip/ind_q10.spice"
.include "@ROOT@/model/wire_loads.spice"

* ---- supply and bias -----------------------------------------------------------
vvss vss 0 0
vdd  vdd 0 {vdd}
vmon vdd mon 0
xref vdd vss vbp vbn bias_ref_wl
xmir vdd vss vbp vbn vg1 vg3 vcas vcas3 mon vss bias_mirror_wl
@BYPASS@

* ---- driver, 50 ohm source -----------------------------------------------------
v1   s1 vss dc 0 ac 1 sin(0 0.01 4e9)
r1   s1 rfin 50
xdrv vdd vss rfin fb g1 vg1 vcas d2 d3 driver_wl
@XLG1@
@XL2@
@XL3@

* ---- load: interstage and power stage into 50 ohm ------------------------------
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

op
let iq = -i(vdd)
let iref = i(vmon)
let i1 = i(l.xl2.l1)
let i3 = i(l.xld3.l1)
wrdata driver_op.dat iq iref i1 i3

@AC@
wrdata driver_ac.dat v(rfin) v(d3)

* input levels at 4 GHz
@DRIVES@
.endc
.end
