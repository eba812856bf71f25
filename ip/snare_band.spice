* snare_band: the whole IP, the drawn core snare_core with its five inductors put back as
* lumped models of Q = 10 at 4 GHz (ind_q10, in ind_q10.spice).
* Ports: vdd vss rfin rfout iref_mon (tie iref_mon to vdd; it sinks a 1:1 copy of I_ref).
.subckt snare_band vdd vss rfin rfout iref_mon
xcore vdd vss rfin fb g1 d2 d2r d3 dout doutr out iref_mon snare_core
* LG1, 0.87 nH: the gate inductor after the feedback take-in; with Cgs1 it resonates far
* above the band and lifts the gate drive toward 4.8 GHz
xlg1 fb g1 ind_q10 l=0.87n
* L2, 3.78 nH: shunt peaking with R_D; with L3 it tunes the driver's output capacitance
* to hold |A_v| and its phase across 3.1-4.8 GHz (the L2/L3 divider)
xl2 vdd d2r ind_q10 l=3.78n
* L3, 0.2 nH: series peaking between M2's drain and the interstage
xl3 d2 d3 ind_q10 l=0.2n
* LD3, 7 nH (17.6 ohm series, which also carries I3): the power stage's shunt peaking
xld3 doutr dout ind_q10 l=7n
* LOUT, 0.23 nH: series output match with COUT
xlout out rfout ind_q10 l=0.23n
.ends snare_band
