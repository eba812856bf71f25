* snare-band rfmeas test case
* ------------------------------------------------------------------------------
* atten6db.sp: 6 dB attenuator, a 50 ohm pi pad
* ------------------------------------------------------------------------------
* Shunt 150 ohm, series 37.5 ohm: S21 = S12 = 0.5, S11 = S22 = 0, mu = 4.

vs1 s1 0 dc 0 ac 1
rs1 s1 p1 50
vs2 s2 0 dc 0 ac 0
rs2 s2 p2 50

rsh1 p1 0 150
rser p1 p2 37.5
rsh2 p2 0 150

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
