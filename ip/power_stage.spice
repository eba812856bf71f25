* ------------------------------------------------------------------------------
* power_stage.spice: class-A common-source stage, shunt-peaked load
* ------------------------------------------------------------------------------
* LD3 (off-core, doutr to dout) and R_D3 (doutr to vdd) form the load; COUT and
* LOUT (off-core, out to rfout) the output match. R_D3 sits in series with LD3,
* so in band it is mainly the drain's DC drop; R_LD across LD3 gives the drain
* the real part that the output match needs.

.subckt power_stage vdd vss g3 dout doutr out

* ---- power device --------------------------------------------------------------
* M3: 96 fingers of 2/0.15 um, 287 uA a finger at tt (27.6 mA, gm/Id about 3.2);
* sized for class A at ss_cold, where the bias gives 0.58x of the typical
* current; fingers equal to the R3 replica's unit
xm3   dout g3 vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=96 ad=27.84 as=28.42 pd=219.84 ps=224.42

* ---- drain DC drop -------------------------------------------------------------
* R_D3 23.7 ohm, five units: I3 R_D3 puts the drain 0.55-1.0 V under vdd, so the
* peak at 2 dBm out stays under 1.95 V at ff 1.98 V while the fast, hot corner
* keeps about 1 V of drain for the swing
xrd3  doutr vdd vss sky130_fd_pr__res_high_po w=5.73 l=0.8 m=5

* ---- output real part ----------------------------------------------------------
* R_LD 371 ohm, one 2.85 um unit across LD3: M3 alone gives dout 7-13 mS over
* the corners, under the 10.4 mS that S22 = -10 dB needs, so R_LD adds about
* 2.5 mS, flat over the band; LD3 holds its ends within I3 x rdc, so no DC
xrld  dout doutr vss sky130_fd_pr__res_high_po w=2.85 l=2.0

* ---- output DC block -----------------------------------------------------------
* COUT 7.2 pF, four 30 x 30 um units: series-resonant with LOUT near 2 GHz,
* so in band the pair is a net inductance that, with dout's 0.45 pF, pulls
* the top of the band toward 50 ohm; the lower corner lifts mu at 0.1 GHz
* (1.026 at ff_cold, 1.008 with 4 pF); bottom plate on dout
xcout out dout sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
.ends power_stage
