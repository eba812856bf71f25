* ------------------------------------------------------------------------------
* ind_q10.spice: the stand-in's inductor, Q = 10 at 4 GHz
* ------------------------------------------------------------------------------
.subckt ind_q10 a b l=1n
L1 a m {l}
R1 m b {2*3.14159265*4e9*l/10}
.ends ind_q10
