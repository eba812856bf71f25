* ------------------------------------------------------------------------------
* power_stage.spice: class-A cascode stage with a shunt-peaked load
* ------------------------------------------------------------------------------
* LD3 (off-core, dout to a vdd pin) carries the drain current, so no resistor
* drops it; R_LD across LD3 gives the drain its real part. COUT and LOUT
* (off-core, out to rfout) form the output match.

.subckt power_stage vdd vss g3 vcas3 dout out

* ---- power devices -------------------------------------------------------------
* M3: 256 fingers of 2/0.15 um, 112 uA a finger at tt (28.7 mA), near M1's
* density so that Vgs and gm follow the constant-gm bias at the hot, slow
* crossing; sized for class A at ss_cold (0.58x); fingers equal to R3's unit
xm3   c3 g3 vss vss sky130_fd_pr__nfet_01v8 w=512 l=0.15 nf=256 ad=74.24 as=74.82 pd=586.24 ps=590.82
* M4: common gate, same fingers; vcas3 holds c3 (Vs4) between M3's knee and
* the stress bound, and the cascode cuts Cgd3's Miller factor
xm4   dout vcas3 c3 vss sky130_fd_pr__nfet_01v8 w=512 l=0.15 nf=256 ad=74.24 as=74.82 pd=586.24 ps=590.82

* ---- output real part ----------------------------------------------------------
* R_LD 105 ohm, two 5.73 um units across LD3: the cascode leaves the drain 1-2 mS,
* and S22 = -10 dB needs about 10 mS; LD3 holds its ends within I3 x rdc
xrld  dout vdd vss sky130_fd_pr__res_high_po w=5.73 l=2.42 m=2

* ---- output DC block -----------------------------------------------------------
* COUT 9.1 pF, five 30 x 30 um units: series-resonant with LOUT near 2.5 GHz,
* so in band the pair is a net inductance that brings dout toward 50 ohm;
* bottom plate on dout
xcout out dout sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5

* ---- output shunt --------------------------------------------------------------
* R_SH 1.6 kohm from out to vss: LD3 shorts dout below the band, so without it
* the output is a lossless reactance there and mu falls to 1.006 at 0.1 GHz;
* it costs 0.3 dB in band
xrsh  out vss vss sky130_fd_pr__res_high_po w=1.41 l=5.704
.ends power_stage
