* snare-band sp bench
* ------------------------------------------------------------------------------
* sp.sp: S-parameters, bias currents and supply impedance
* ------------------------------------------------------------------------------

.include ip/ind_q10.spice
.include ip/snare_band.spice
.include benches/supply_lead.spice

* ---- design copy ratios of bias_mirror ---------------------------------------
* I1 = 74 fingers x 1.25 I_ref, I3 = 256 fingers x 1.75 I_ref
.csparam r1_ratio = 92.5
.csparam r3_ratio = 448

* ---- supply, through the stated lead -----------------------------------------
vdd   supply 0 {vdd}
xlead supply vdd supply_lead
* iref_mon tied to vdd through an ammeter, as a user ties it
vmon  vdd mon 0

* ---- device and ports --------------------------------------------------------
* each port driven in turn by 1 V AC behind 50 ohm
* pd held low, driven through 200 ohm as a logic pad drives it
vpd  pdsrc 0 0
rpd  pdsrc pd 200
xdut vdd 0 p1 p2 mon pd snare_band
v1   s1 0 dc 0 ac 1
r1   s1 p1 50
v2   s2 0 dc 0 ac 0
r2   s2 p2 50
* 1 A AC into the core's vdd pin, for the supply impedance
ivz  0 vdd dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* operating point
op
let iref_ua = i(vmon)*1e6
let i1_ma = i(l.xdut.xl2.l1)*1e3
let i3_ma = i(l.xdut.xld3.l1)*1e3
let r1_design = r1_ratio
let r3_design = r3_ratio
wrdata sp_op.dat iref_ua i1_ma i3_ma r1_design r3_design

* port 1 driven
ac dec 50 1e8 2e10
wrdata sp_p1_log.dat v(p1) v(p2)
ac lin 69 3.1e9 4.8e9
wrdata sp_p1_lin.dat v(p1) v(p2)

* port 2 driven
alter v1 ac = 0
alter v2 ac = 1
ac dec 50 1e8 2e10
wrdata sp_p2_log.dat v(p1) v(p2)
ac lin 69 3.1e9 4.8e9
wrdata sp_p2_lin.dat v(p1) v(p2)

* supply impedance at the core's pin, ports terminated
alter v2 ac = 0
alter ivz ac = 1
ac dec 50 1e8 2e10
wrdata sp_zvdd.dat v(vdd)
.endc
.end
