* snare-band rfmeas test case
* ------------------------------------------------------------------------------
* main_burst.sp: the main bench's burst through a 12.04 dB amplifier
* ------------------------------------------------------------------------------
* Expected: gain_db = 12.04, ring_db = -150 (the floor), iref_ua = 120; the
* source's fundamental is 63.2456 mV. 20 fF at input and output set ngspice's step
* and cost 0.0014 dB at 4 GHz.

* Breakpoints every 1-2 ps from 2.999 us make ngspice's time steps fine and uneven
* through the burst, as in the RF part of a real run; before it the steps are 0.2 ns.
vstep g 0 pulse(0 1 2.999u 1p 1p 2p 7p)
rg g 0 1k

bsrc s 0 v = 63.2456m * (time < 3u ? 0 : time < 3.0005u ? 0.5*(1-cos(pi*(time-3u)/0.5n))
+ : time < 3.0045u ? 1 : time < 3.005u ? 0.5*(1+cos(pi*(time-3.0045u)/0.5n)) : 0)
+ * cos(2*pi*4g*(time-3u))
rs s in 50
rin in 0 50
cin in 0 20f
eamp x 0 in 0 8
ro x out 50
rl out 0 50
cl out 0 20f

* the reference current's monitor: 120 uA after a 1 us rise
iref 0 r pwl(0 0 1u 120u 3.012u 120u)
vmref r 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 3.012u 0 0.2n
let vout = v(out)
let vsrc = v(s)
let iref = i(vmref)
wrdata main.dat vout vsrc iref
.endc
.end
