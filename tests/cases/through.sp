* Matched through: a 0-ohm wire between two 50 ohm ports.
* Test case for rfmeas, written by the snare-band project (not taken from elsewhere).
* Expected: S11 = S22 = 0 (printed at the -200 dB floor or near it), S21 = S12 = 1
* (0 dB), group delay 0, and mu = 1 exactly: a lossless matched through has
* |S12 S21| = 1 in mu's denominator, so no passive through exceeds mu = 1.
* Ports as in the sp bench: port 1 is driven by vs1 (AC 1 V) behind rs1 = 50 ohm and
* port 2 by vs2 behind rs2 = 50 ohm; the undriven source has AC 0, so its 50 ohm
* terminates the port. Writes the four files of the sp bench: log 0.1-20 GHz at
* 50 points a decade and linear 3.1-4.8 GHz every 25 MHz, port 1 then port 2 driven.

vs1 s1 0 dc 0 ac 1
rs1 s1 p1 50
vs2 s2 0 dc 0 ac 0
rs2 s2 p2 50

* The wire: a 0 V source is an exact short in ngspice (a 0 ohm resistor is not allowed).
vwire p1 p2 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 0.1g 20g
wrdata sp_p1_log.dat v(p1) v(p2)
ac lin 69 3.1g 4.8g
wrdata sp_p1_lin.dat v(p1) v(p2)
alter @vs1[acmag] = 0
alter @vs2[acmag] = 1
ac dec 50 0.1g 20g
wrdata sp_p2_log.dat v(p1) v(p2)
ac lin 69 3.1g 4.8g
wrdata sp_p2_lin.dat v(p1) v(p2)
.endc
.end
