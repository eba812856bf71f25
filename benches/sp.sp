* snare_band sp bench: operating point, then S-parameters from two AC runs
* (architecture, "Benches and figures", row sp). Port 1 is rfin, port 2 rfout, both
* 50 ohm. Each port is driven in turn by a 1 V AC EMF behind 50 ohm while the other is
* terminated; rfmeas builds S11 = 2 V1 - 1, S21 = 2 V2 (and S22, S12 from the second run),
* group delay and mu, and refuses a run whose operating point is unbiased (design review R7).
* signoff supplies the models, the corner's .temp and vdd, and the leaf cells.
.include ip/ind_q10.spice
.include ip/snare_core.spice
.include ip/snare_band.spice

vdd vdd 0 {vdd}
* iref_mon tied to vdd through an ammeter, as a user ties it (its current is in the supply)
vmon vdd mon 0
xdut vdd 0 p1 p2 mon snare_band
v1 s1 0 dc 0 ac 1
r1 s1 p1 50
v2 s2 0 dc 0 ac 0
r2 s2 p2 50

.control
set wr_singlescale
set wr_vecnames
op
let iref_ua = i(vmon)*1e6
let i1_ma = i(l.xdut.xl2.l1)*1e3
let i3_ma = i(l.xdut.xld3.l1)*1e3
wrdata sp_op.dat iref_ua i1_ma i3_ma
* port 1 driven
ac dec 50 1e8 2e10
wrdata sp_p1_log.dat v(p1) v(p2)
ac lin 69 3.1e9 4.8e9
wrdata sp_p1_lin.dat v(p1) v(p2)
* port 2 driven
alter v1 ac = 0
alter v2 ac = 1
ac dec 50 1e8 2e10
wrdata sp_p2_log.dat v(p1) v(p2)
ac lin 69 3.1e9 4.8e9
wrdata sp_p2_lin.dat v(p1) v(p2)
.endc
.end
