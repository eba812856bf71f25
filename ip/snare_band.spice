* ------------------------------------------------------------------------------
* snare_band.spice: the whole IP, core with its five inductors
* ------------------------------------------------------------------------------
* The inductors are off-core parts of Q = 10 at 4 GHz (ind_q10); rdc is each
* part's DC resistance, and the README gives the range the design tolerates.

.subckt snare_band vdd vss rfin rfout iref_mon
xcore vdd vss rfin fb g1 d2 d3 dout out iref_mon snare_core

* LG1 1.69 nH: gate inductor behind the feedback take-in; it lifts the gate
* drive toward 4.8 GHz, and with Cgs1 resonates near 8 GHz, where R_GS damps it
* (a larger LG1 helps S11 at the slow corners but takes mu toward 1 at ff_cold)
xlg1  fb g1 ind_q10 l=1.69n rdc=0.1
* L2 2.26 nH: shunt peaking with R_D, and with L3 the driver's output divider
xl2   vdd d2 ind_q10 l=2.26n rdc=0.2
* L3 0.13 nH: series peaking between M2's drain and the interstage
xl3   d2 d3 ind_q10 l=0.13n rdc=0.05
* LD3 7 nH: the power stage's load; carries I3, so its rdc adds to R_D3's drop
xld3  vdd dout ind_q10 l=2n rdc=0.3
* LOUT 0.82 nH: with COUT, the series arm of the output match; it brings
* dout's capacitive reactance back toward 50 ohm at the top of the band
xlout out rfout ind_q10 l=0.82n rdc=0.05
.ends snare_band
