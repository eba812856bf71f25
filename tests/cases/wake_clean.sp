* snare-band rfmeas test case
* ------------------------------------------------------------------------------
* wake_clean.sp: the wake bench's stimulus on a stand-in with known settling
* ------------------------------------------------------------------------------
* Expected: pd's 50% points at 3.00005 and 3.12005 us. From the fall, a state
* s = 1 - exp(-x / 10 ns) sets the 4 GHz output to 0.178 V x (0.02 + 0.98 s), so
* wake_ns = 10 ln(0.98 / (1 - 10^(-1/20))) = 21.99; the supply draws 0.6 mA +
* 60 mA s with a 5 mA ripple at 4 GHz, and after the rise the 60 mA decays with
* 5 ns, so pd_current_ma = 0.6, active_current_ma = 60.6, sleep_ns = 5 ln(60 /
* 5.46) = 11.985. vg1 rises 5 mV and vg3 falls 12 mV (2 ns); vcas climbs 0 -> 1.1 V
* with 5 ns (settles in 5 ln 110 = 23.50 ns), vcas3 0 -> 0.8 V with 3 ns (3 ln 80 =
* 13.15 ns).

.param vdd = 1.8
.param f0 = 4e9 ton = 2.990u trise = 2n
.param twake = 3.000u tsleep = 3.120u tedge = 100p tend = 3.171u
.param tw = 3.00005u ts = 3.12005u

* ---- supply and pd, as the bench drives them ---------------------------------
vdd   vdd 0 pwl(0 0 1u {vdd})
vpad  pad 0 pwl(0 0 1u {vdd} {twake} {vdd} {twake + tedge} 0
+                {tsleep} 0 {tsleep + tedge} {vdd} {tend} {vdd})
rpad  pad pd 200

* ---- stand-in: one wake state from pd's 50% points ---------------------------
bstate s 0 v = time < tw ? 0 : time < ts ? 1 - exp(-(time - tw)/10n) :
+ (1 - exp(-(ts - tw)/10n)) * exp(-(time - ts)/5n)
* the tone, on before pd falls, as on the bench's input
btone c 0 v = sin(2*pi*f0*(time - ton)) *
+ ( time < ton ? 0 : time < ton + trise ? 0.5*(1 - cos(pi*(time - ton)/trise)) : 1 )
bout  p2 0 v = 0.178 * (0.02 + 0.98 * v(s)) * v(c)
rl    p2 0 50
bload vdd 0 i = 0.6m + v(s) * (60m + 5m * sin(2*pi*f0*time))

* ---- bias lines --------------------------------------------------------------
bg1   vg1 0   v = 0.9 + (time < tw ? 0 : 5m * (1 - exp(-(time - tw)/2n)))
bg3   vg3 0   v = 0.8 - (time < tw ? 0 : 12m * (1 - exp(-(time - tw)/2n)))
bcas  vcas 0  v = time < tw ? 0 : 1.1 * (1 - exp(-(time - tw)/5n))
bcas3 vcas3 0 v = time < tw ? 0 : 0.8 * (1 - exp(-(time - tw)/3n))

* a time point every 20 ps once the tone starts (the bench's 5 ps would quadruple the file)
vgrid grid 0 pwl(0 0 20p 1m 40p 0 r=0 td={ton})
rgrid grid 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p2) v(pd) i(vdd) v(vg1) v(vg3) v(vcas)
+    v(vcas3)
tran 1n 3.171u 0 1n
let vout = v(p2)
let vpd = v(pd)
let ivdd = i(vdd)
let vg1 = v(vg1)
let vg3 = v(vg3)
let vcas = v(vcas)
let vcas3 = v(vcas3)
wrdata wake.dat vout vpd ivdd vg1 vg3 vcas vcas3
.endc
.end
