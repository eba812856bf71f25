* ------------------------------------------------------------------------------
* block_power.sp: power-stage block run of the model bench
* ------------------------------------------------------------------------------

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/ip/ind_q10.spice"
.include "@ROOT@/model/wire_loads.spice"

* ---- supply and bias -----------------------------------------------------------
vvss vss 0 0
vdd  vdd 0 {vdd}
xref vdd vss vbp vbn bias_ref_wl
xmir vdd vss vbp vbn vg1 vg3 vcas vcas3 vdd vss bias_mirror_wl
@BYPASS@

* ---- power stage, d3 driven by ideal sources -----------------------------------
* three in series: the fundamental and two harmonics of the driver's output
vd3h1 d3  d3b dc 0 ac 1 sin(0 0.01 4e9)
vd3h2 d3b d3c dc 0 sin(0 0 8e9)
vd3h3 d3c vss dc 0 sin(0 0 12e9)
xis  vss d3 g3 vg3 interstage_wl
xps  vdd vss g3 vcas3 dout out power_stage_wl
@XLD3@
@XLOUT@
v2   s2 vss dc 0 ac 0
r2   s2 rfout 50

.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

@AC@
wrdata power_ac.dat v(d3) v(rfout)

* output admittance, d3 at AC ground
alter vd3h1 ac = 0
alter v2 ac = 1
@AC@
wrdata power_out.dat v(rfout)

* drive levels at 4 GHz
@DRIVES@
.endc
.end
