* snare-band rfmeas test case
* ------------------------------------------------------------------------------
* startup_dead.sp: dead reference, leakage that follows the ramp
* ------------------------------------------------------------------------------
* The 2 uA of leakage holds 90% of its final value from 9 us, before the 1.62 V
* crossing at 10 us. Expected: settle_us = 10, not 0; power_mw = 2.6244.

vdd vdd 0 pwl(0 0 10u 1.62 20u 1.62)
rload vdd 0 1k
* leakage proportional to the supply
bleak 0 r i = 2u * v(vdd) / 1.62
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
