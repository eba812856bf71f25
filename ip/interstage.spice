* interstage: RC coupling from the driver's output d3 to the power stage's gate g3
* (reference "Design of High Efficient Power Amplifier ...", section 2.2).
.subckt interstage vss d3 g3 vg3
* CINT, 1.33 pF (w = l = 25.67 um): about 4x M3's input capacitance with Miller
* (about 0.3 pF), so the divider loses under 1.5 dB in band while d3's load stays small
xcint d3 g3 sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67
* gate bias feed from the mirror's R3 replica, 5.2 kohm
xrb vg3 g3 vss sky130_fd_pr__res_high_po w=0.69 l=10
* wire loads, 10 fF each (w = l = 2.09 um)
xwd3 d3 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ wire load
xwg3 g3 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ wire load
.ends interstage
