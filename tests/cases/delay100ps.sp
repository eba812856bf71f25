* snare-band rfmeas test case
* ------------------------------------------------------------------------------
* delay100ps.sp: lossless 50 ohm line, 100 ps
* ------------------------------------------------------------------------------
* Group delay 100 ps at every frequency, mu = 1; its conjugate gives -100 ps.

vs1 s1 0 dc 0 ac 1
rs1 s1 p1 50
vs2 s2 0 dc 0 ac 0
rs2 s2 p2 50

tline p1 0 p2 0 z0=50 td=100p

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
