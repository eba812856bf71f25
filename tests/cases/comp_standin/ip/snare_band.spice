* comp bench stand-in: snare_band, the core and five Q = 10 inductors (the IP's ports).
* Written by the snare-band project as a stand-in for testing benches/comp.py, not the IP.
* L2 (xl2) feeds the driver and LD3 (xld3) the power stage: the bench reads their currents.
.subckt snare_band vdd vss rfin rfout iref_mon
xcore vdd vss rfin fb g1 d2 d2r d3 dout doutr out iref_mon snare_core
xlg1 fb g1 ind_q10 l=0.5n
xl2 d2r vdd ind_q10 l=2n
xl3 d2 d3 ind_q10 l=1n
xld3 doutr dout ind_q10 l=2n
xlout out rfout ind_q10 l=0.5n
.ends snare_band
