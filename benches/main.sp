* snare-band main bench
* ------------------------------------------------------------------------------
* main.sp: the whole circuit amplifies a 4 GHz burst
* ------------------------------------------------------------------------------

.include ip/ind_q10.spice
.include ip/snare_band.spice
.include benches/supply_lead.spice

* ---- burst -------------------------------------------------------------------
.param f0 = 4e9
* -20 dBm available from 50 ohm: P = A^2 / (8 R)
.param amp = {sqrt(8*50*1e-5)}
.param tb = 3u trise = 0.5n tflat = 4n

* ---- supply, through the stated lead -----------------------------------------
* a ramp from zero: the reference starts the bias by itself
vdd   supply 0 pwl(0 0 1u {vdd})
xlead supply vdd supply_lead
vmon  vdd mon 0

* ---- device and burst source -------------------------------------------------
* pd held low, driven through 200 ohm as a logic pad drives it
vpd  pdsrc 0 0
rpd  pdsrc pd 200
xdut vdd 0 p1 p2 mon pd snare_band
* the burst: a raised-cosine envelope times the carrier, behind 50 ohm
bsrc src 0 v = amp * sin(2*pi*f0*(time - tb)) *
+ ( time < tb ? 0 :
+   time < tb + trise ? 0.5*(1 - cos(pi*(time - tb)/trise)) :
+   time < tb + trise + tflat ? 1 :
+   time < tb + 2*trise + tflat ? 0.5*(1 + cos(pi*(time - tb - trise - tflat)/trise)) : 0 )
rs src p1 50
rl p2 0 50
* a time point every 5 ps from 2.998 us, the steps before the burst stay coarse
vgrid grid 0 pwl(0 0 5p 1m 10p 0 r=0 td=2.998u)
rgrid grid 0 1k

* gear: trapezoidal rings the monitor's ammeter branch (2.8 uA peak to peak at ss_cold)
.options method=gear

.control
set wr_singlescale
set wr_vecnames
save v(p2) v(src) i(vmon)
tran 1n 3.0095u 0 1n
let vout = v(p2)
let vsrc = v(src)
let iref = i(vmon)
wrdata main.dat vout vsrc iref
.endc
.end
