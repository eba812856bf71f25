* ------------------------------------------------------------------------------
* snare_band.spice: the stand-in's top level, core and five inductors
* ------------------------------------------------------------------------------
.subckt snare_band vdd vss rfin rfout iref_mon pd
xcore vdd vss rfin fb g1 d2 d3 dout out iref_mon pd snare_core
xlg1 fb g1 ind_q10 l=0.5n
xl2 vdd d2 ind_q10 l=2n
xl3 d2 d3 ind_q10 l=1n
xld3 vdd dout ind_q10 l=5n
xlout out rfout ind_q10 l=0.5n
.ends snare_band
