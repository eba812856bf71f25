* snare_band startup bench: the supply ramps from 0 to vdd in 10 us from a source behind
* no resistance and holds to 20 us; no RF. rfmeas takes t_cross = 10 us x 1.62 / vdd from
* the ramp, settle_us from the last rise of I_ref through 90% of its 18-20 us mean, and
* power_mw as the mean supply power over 18-20 us (architecture, row startup; design review R2).
.include ip/ind_q10.spice
.include ip/snare_core.spice
.include ip/snare_band.spice

vdd vdd 0 pwl(0 0 10u {vdd} 20u {vdd})
* iref_mon tied to vdd through an ammeter: I_ref is its current, and it is in the supply power
vmon vdd mon 0
xdut vdd 0 p1 p2 mon snare_band
* the RF ports idle, each on its 50 ohm termination
r1 p1 0 50
r2 p2 0 50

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
