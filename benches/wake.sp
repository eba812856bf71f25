* snare-band wake bench
* ------------------------------------------------------------------------------
* wake.sp: power-down pin's wake and sleep under a 4 GHz tone
* ------------------------------------------------------------------------------

.include ip/ind_q10.spice
.include ip/snare_band.spice
.include benches/supply_lead.spice

* ---- tone and pd timing ------------------------------------------------------
.param f0 = 4e9
* -20 dBm available from 50 ohm: P = A^2 / (8 R)
.param amp = {sqrt(8*50*1e-5)}
.param ton = 2.990u trise = 2n
.param twake = 3.000u tsleep = 3.120u tedge = 100p tend = 3.171u

* ---- supply, through the stated lead -----------------------------------------
* a ramp from zero: the reference starts the bias by itself
vdd   supply 0 pwl(0 0 1u {vdd})
xlead supply vdd supply_lead
vmon  vdd mon 0

* ---- power-down pin ----------------------------------------------------------
* pd rides up with the supply, so it is high from the start; 200 ohm, a logic pad
vpad  pad 0 pwl(0 0 1u {vdd} {twake} {vdd} {twake + tedge} 0
+                {tsleep} 0 {tsleep + tedge} {vdd} {tend} {vdd})
rpad  pad pd 200

* ---- device and tone ---------------------------------------------------------
xdut vdd 0 p1 p2 mon pd snare_band
* the tone: a raised-cosine rise, on before pd falls, behind 50 ohm
bsrc src 0 v = amp * sin(2*pi*f0*(time - ton)) *
+ ( time < ton ? 0 :
+   time < ton + trise ? 0.5*(1 - cos(pi*(time - ton)/trise)) : 1 )
rs src p1 50
rl p2 0 50
* Steps stay coarse until the tone starts; the tone then sets them, about 20 per
* period. A 5 ps grid moved no figure by more than 0.1 ns or 0.1 mV and cost seven
* times the run.

* gear: trapezoidal rings the monitor's ammeter branch
.options method=gear

* The run ends 1 ns after the sleep window, since pd's rising 50% point lies
* 50 ps past tsleep and the post needs the 50 ns that follow it.
.control
set wr_singlescale
set wr_vecnames
save v(p2) v(pd) i(vdd) v(xdut.xcore.vg1) v(xdut.xcore.vg3)
+    v(xdut.xcore.vcas) v(xdut.xcore.vcas3)
tran 1n 3.171u 0 1n
let vout = v(p2)
let vpd = v(pd)
let ivdd = i(vdd)
let vg1 = v(xdut.xcore.vg1)
let vg3 = v(xdut.xcore.vg3)
let vcas = v(xdut.xcore.vcas)
let vcas3 = v(xdut.xcore.vcas3)
wrdata wake.dat vout vpd ivdd vg1 vg3 vcas vcas3
.endc
.end
