* snare-band rfmeas test case
* ------------------------------------------------------------------------------
* startup_ring.sp: reference that overshoots, dips and settles
* ------------------------------------------------------------------------------
* Expected at 1.98 V: the last rise through 90 uA (9.2 us) counts, settle_us =
* 9.2 - 8.1818 = 1.0182; iref_ua = 100, power_mw = 3.9204.

vdd vdd 0 pwl(0 0 10u 1.98 20u 1.98)
rload vdd 0 1k
iref 0 r pwl(0 0 8u 0 8.5u 120u 9u 80u 9.4u 100u 20u 100u)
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
