* snare_band main bench: the whole circuit, started from zero supply and biased by its own
* reference, amplifies a 4 GHz burst from 50 ohm into 50 ohm (architecture, row main).
* Supply 0 -> vdd in 1 us. At 3 us a 4 GHz burst, -20 dBm available from 50 ohm, 5 ns long
* with 0.5 ns raised-cosine edges. rfmeas takes the transducer gain by DFT over the flat top
* (3.002-3.0045 us) and ring_db, the output 2-4 ns after the burst over the burst's.
* The 3 us before the burst are stepped coarsely (1 ns at most); a pulse source on a node of
* its own (a 10 ps triangle repeated from 2.998 us) puts time points at least every 5 ps,
* 50 a period, over the burst and the ring-down window.
.include ip/ind_q10.spice
.include ip/snare_core.spice
.include ip/snare_band.spice

.param f0 = 4e9
* EMF peak for -20 dBm available from 50 ohm: P = A^2 / (8 R)
.param amp = {sqrt(8*50*1e-5)}
.param tb = 3u trise = 0.5n tflat = 4n

vdd vdd 0 pwl(0 0 1u {vdd})
vmon vdd mon 0
xdut vdd 0 p1 p2 mon snare_band
* the burst: a raised-cosine envelope times the carrier, behind 50 ohm
bsrc src 0 v = amp * sin(2*pi*f0*(time - tb)) *
+ ( time < tb ? 0 :
+   time < tb + trise ? 0.5*(1 - cos(pi*(time - tb)/trise)) :
+   time < tb + trise + tflat ? 1 :
+   time < tb + 2*trise + tflat ? 0.5*(1 + cos(pi*(time - tb - trise - tflat)/trise)) : 0 )
rs src p1 50
rl p2 0 50
* time points only: breakpoints every 5 ps over the burst and the ring-down window
vgrid grid 0 pwl(0 0 5p 1m 10p 0 r=0 td=2.998u)
rgrid grid 0 1k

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
