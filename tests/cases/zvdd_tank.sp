* snare-band rfmeas test case
* ------------------------------------------------------------------------------
* zvdd_tank.sp: parallel RLC tank at the vdd node
* ------------------------------------------------------------------------------
* |Z| peaks at 10 ohm at 0.563 GHz.

iz 0 vdd dc 0 ac 1
rt vdd 0 10
lt vdd 0 1n
ct vdd 0 80p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 0.1g 20g
wrdata sp_zvdd.dat v(vdd)
.endc
.end
