* snare_core: the drawn core of snare-band, everything but the five inductors
* (architecture, "Block diagram" and "Blocks, files and ports").
* The leaf blocks (bias_ref, bias_mirror, driver, interstage, power_stage) are defined in
* their own files; signoff supplies them to each bench, so this file includes none of them.
*
* Ports: vdd vss | rfin (RF input, DC-blocked) | fb (feedback and input node, LG1's input
* end) | g1 (LG1's gate end) | d2, d2r (cascode drain; R_D's top, L2 to vdd) | d3 (L3's far
* end: driver output, feedback take-off and interstage input) | dout, doutr (M3's drain;
* R_D3's bottom, LD3 between them) | out (after COUT; LOUT to rfout) | iref_mon (1:1 sink of
* I_ref; the user ties it to vdd).
.subckt snare_core vdd vss rfin fb g1 d2 d2r d3 dout doutr out iref_mon
xref vdd vss vbp vbn bias_ref
xmir vdd vss vbp vbn vg1 vg3 vcas iref_mon bias_mirror
xdrv vdd vss rfin fb g1 vg1 vcas d2 d2r d3 driver
xis vss d3 g3 vg3 interstage
xps vdd vss g3 dout doutr out power_stage
* Supply bypass, 80 pF as four 20 pF MIMs (100 x 100 um each): holds vdd at RF against the
* 25-30 mA class-A current and the 5 nH-scale off-chip supply lead; about 0.04 mm^2.
xcb1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcb2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcb3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcb4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* Bias-line bypass, 4 pF each (w = l = 44.6 um): the gate feeds (>= 5 kohm) and these set
* a 20 ns feed time constant, far below the band, so RF on a gate never reaches the mirror.
xcbg1 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xcbg3 vg3 vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xcbc vcas vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
* wire loads of the bias routes between blocks, about 100 um each (0.1 fF/um, 10 fF at
* least); vbp and vbn carry theirs in bias_ref
xwvg1 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ wire load
xwvg3 vg3 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ wire load
xwvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ wire load
.ends snare_core
