* 4 GHz burst through a linear 12.04 dB amplifier, as the main bench drives it.
* Test case for rfmeas, written by the snare-band project (not taken from elsewhere).
* The source EMF vsrc is the main bench's burst: 4 GHz, starts at 3.000 us, 0.5 ns
* raised-cosine rise, flat from 3.0005 to 3.0045 us, 0.5 ns raised-cosine fall, ends
* at 3.005 us; -20 dBm available from 50 ohm, so its peak is sqrt(8 x 50 x 10 uW)
* = 63.2456 mV. The amplifier: 50 ohm input, a voltage gain of 8 behind 50 ohm into
* the 50 ohm load, so vout = 8 (vsrc / 2) / 2 and the transducer gain is
* 2 |vout| / |vsrc| = 4 (12.041 dB); 20 fF at input and output set ngspice's step
* and take 0.0014 dB at 4 GHz. After the burst the output dies
* within picoseconds, so ring_db sits at its floor, -150 dB. An iref column of
* 120 uA (after a 1 us rise) gives iref_ua = 120.
* Expected: gain_db = 12.04 (within 0.01), ring_db = -150, iref_ua = 120; the
* fundamental of vsrc over 3.002-3.0045 us has a magnitude of 63.2456 mV.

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
