* snare-band rfmeas test case
* ------------------------------------------------------------------------------
* startup_settle.sp: reference settling on a ramp to 1.62 V
* ------------------------------------------------------------------------------
* The supply reaches 1.62 V only at the ramp's end, so t_cross comes from the ramp.
* Expected: t_cross_us = 10, settle_us = 0.3, iref_ua = 100, power_mw = 2.6244.

vdd vdd 0 pwl(0 0 10u 1.62 20u 1.62)
rload vdd 0 1k
iref 0 r pwl(0 0 10u 0 10.3u 90u 10.4u 100u 20u 100u)
vmref r 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 20u
let iref = i(vmref)
let isupply = i(vdd)
wrdata startup.dat iref isupply
.endc
.end
