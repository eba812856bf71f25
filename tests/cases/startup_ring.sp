* Reference that overshoots, dips below 90% and settles, on a 0 -> 1.98 V ramp.
* Test case for rfmeas, written by the snare-band project (not taken from elsewhere).
* vdd = 1.98 V: t_cross = 10 us x 1.62 / 1.98 = 8.1818 us. I_ref rises through
* 90 uA at 8.375 us, overshoots to 120 uA at 8.5 us, dips to 80 uA at 9.0 us and
* rises through 90 uA again at 9.2 us to 100 uA at 9.4 us. Expected: the last
* rise counts, settle_us = 9.2 - 8.1818 = 1.0182; iref_ua = 100;
* power_mw = 1.98 x 1.98 mA = 3.9204.
* Writes startup.dat as the startup bench does: time, iref (A, positive) and
* isupply (the supply source's current as ngspice gives it, negative when the
* source delivers). The supply ramps from zero in 10 us and holds to 20 us; a 1 kohm
* load draws its current, and a source into a 0 V ammeter stands for the reference.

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
