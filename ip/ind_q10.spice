* ind_q10: lumped model of an off-core inductor, Q = 10 at 4 GHz.
* L in series with R = 2*pi*4GHz*L/10; the R carries DC too (architecture, "Blocks, files and ports").
* No self-resonance is modelled. Not part of the drawn core.
.subckt ind_q10 a b l=1n
L1 a m {l}
R1 m b {2*3.14159265*4e9*l/10}
.ends ind_q10
