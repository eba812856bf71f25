* ------------------------------------------------------------------------------
* ind_q10.spice: off-core inductor, Q = 10 at 4 GHz
* ------------------------------------------------------------------------------
* rdc stays in series and the rest of the loss sits across l, so that no operating
* point rests on the RF loss: rp solves Q = X rp^2 / (X^2 rp + rdc (rp^2 + X^2)).
* No self-resonance is modelled.
.subckt ind_q10 a b l=1n rdc=0.1
.param x  = {2*3.14159265*4e9*l}
.param q  = 10
.param rp = {(q*x*x + sqrt(q*q*x*x*x*x + 4*(x - q*rdc)*q*rdc*x*x)) / (2*(x - q*rdc))}
l1 a m {l}
rp1 a m {rp}
rs1 m b {rdc}
.ends ind_q10
