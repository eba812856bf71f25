* ------------------------------------------------------------------------------
* interstage.spice: RC coupling from the driver to the power stage
* ------------------------------------------------------------------------------

.subckt interstage vss d3 g3 vg3

* CINT 1.56 pF, four 13.8 x 13.8 um units: with M3's input capacitance a
* divider of about 3 dB that L3 peaks at the top of the band; a larger CINT
* loads d3 and narrows the match; bottom plate on d3
xcint g3 d3 sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8 m=4
* 5.2 kohm from the R3 replica's gate line
xrb   vg3 g3 vss sky130_fd_pr__res_high_po w=0.69 l=10
.ends interstage
