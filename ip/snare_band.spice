* ------------------------------------------------------------------------------
* snare_band.spice: the whole IP, core with its five inductors
* ------------------------------------------------------------------------------
* The inductors are off-core parts of Q = 10 at 4 GHz (ind_q10); rdc is each
* part's DC resistance, and the README gives the range the design tolerates.

.subckt snare_band vdd vss rfin rfout iref_mon pd
xcore vdd vss rfin fb g1 d2 d3 dout out iref_mon pd snare_core

* LG1 2.09 nH: gate inductor behind the feedback take-in; it lifts the gate
* drive toward 4.8 GHz, and with Cgs1 resonates above the band, where R_GS
* damps it
xlg1  fb g1 ind_q10 l=2.09n rdc=0.1
* L2 3.4 nH: carries I1 from a vdd pin to d2; with R_D and d2's capacitance a
* tank near the band centre, and with L3 the driver's output divider
xl2   vdd d2 ind_q10 l=3.4n rdc=0.2
* L3 0.10 nH: series peaking between M2's drain and the interstage
xl3   d2 d3 ind_q10 l=0.1n rdc=0.05
* LD3 7.45 nH: carries I3 from a vdd pin to dout, the power stage's load with R_LD
xld3  vdd dout ind_q10 l=7.45n rdc=0.3
* LOUT 0.45 nH: with COUT, the series arm of the output match
xlout out rfout ind_q10 l=0.45n rdc=0.05
.ends snare_band
