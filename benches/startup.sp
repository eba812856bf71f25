* snare-band startup bench
* ------------------------------------------------------------------------------
* startup.sp: reference start-up and idle power from a supply ramp
* ------------------------------------------------------------------------------

.include ip/ind_q10.spice
.include ip/snare_band.spice
.include benches/supply_lead.spice

* ---- supply, through the stated lead -----------------------------------------
vdd   supply 0 pwl(0 0 10u {vdd} 20u {vdd})
xlead supply vdd supply_lead
* iref_mon tied to vdd through an ammeter
vmon  vdd mon 0

* ---- device, RF ports idle on 50 ohm -----------------------------------------
* pd held low, driven through 200 ohm as a logic pad drives it
vpd  pdsrc 0 0
rpd  pdsrc pd 200
xdut vdd 0 p1 p2 mon pd snare_band
r1   p1 0 50
r2   p2 0 50

* gear: trapezoidal rings the monitor's ammeter branch on slow ramps
.options method=gear

.control
set wr_singlescale
set wr_vecnames
save i(vmon) i(vdd)
tran 5n 20u 0 20n
let iref = i(vmon)
let isupply = i(vdd)
wrdata startup.dat iref isupply
.endc
.end
