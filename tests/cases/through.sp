* snare-band rfmeas test case
* ------------------------------------------------------------------------------
* through.sp: matched through between two 50 ohm ports
* ------------------------------------------------------------------------------
* Expected: S21 = S12 = 1, S11 = S22 = 0, group delay 0, mu = 1 exactly.

vs1 s1 0 dc 0 ac 1
rs1 s1 p1 50
vs2 s2 0 dc 0 ac 0
rs2 s2 p2 50

* the wire: a 0 V source, since ngspice refuses a 0 ohm resistor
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
