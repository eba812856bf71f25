# Review table: the design review's findings and what covers them

Findings R1-R8 of "snare-band: design review of the plan". Each row names the test or run
that covers the finding and its result now. "signoff run" is
`signoff run signoff/snare_band.toml`, whole (five corners, 30 fixed-seed mismatch samples
at tt), on the schematic with estimated wire loads; no block is drawn yet.

| finding | what answers it in the design | test or run | result now |
|---|---|---|---|
| R1 reference pair and the mismatch row | bias_ref: MNA 10/3 um (30 um^2), MNB eight separate 10/3 um instances (K = 8), PMOS pair 480/1.5 um, I_ref R_S = 0.216 V at tt; separate instances, no `m` | signoff run, rows iref_mc and s21_mc (30 samples) | met: sigma/mean of I_ref 0.0178 (limit 0.05); S21 at 4 GHz 16.78 dB in the worst sample (limit 12). Common-centroid placement waits for the layout (pending `layout`) |
| R2 start-up figure void at 1.62 V, dead reference passing | rfmeas.startup: t_cross from the ramp (10 us x 1.62/vdd); settle_us = 20 us - t_cross when the final I_ref is under 25 uA | tests/test_startup.py and tests/test_cli.py (a dead trace; a ramp ending at 1.62 V); signoff run, row ref_start | tests passed; ref_start met at all five corners (0 us). F1 at all five corners is not written yet (pending `F1`) |
| R3 class-A power stage starved at ss_cold | M3 sized for ss_cold, where the reference gives 0.58x of tt's current | signoff run, row comp at all five corners (comp prints i3_ma) | met: I3 14.1 mA at ss_cold, gain change at 2 dBm out -0.49 dB there; worst -0.96 dB at ff_hot |
| R4 drain beyond the device's range at ff | R_D3 (16 ohm) with LD3's 17.6 ohm drops I3 x 34 ohm below vdd | signoff run, the project's row stress (comp.vstress_v <= 1.95 V) at all five corners | met: worst 1.70 V at ff_cold |
| R5 diode replicas at L = 0.15 um | bias_mirror: R1 is a unit M1 under a unit M2 at vcas; R3 is a unit M3 fed from vdd through 80 x (R_D3 + LD3's R), its drain held by an amplifier at M3's drain voltage | signoff run, sp bench prints iref_ua, i1_ma, i3_ma at each corner | I1/I_ref against its design 92.5: -0.9% tt, +6.3% ss_cold, +3.2% ss_hot, -5.8% ff_cold, -4.9% ff_hot; I3/I_ref against 360: +1.0%, +5.9%, +4.0%, -2.4%, -2.5%: inside +/-10%. The datasheet table waits for the datasheet (pending) |
| R6 driver cannot drive M3 at 4.8 GHz | M3 160 um at its own density (290 uA a finger at tt), CINT 1.33 pF; L2/L3 tune the d3 node (docs/design-notes.md, entries 3-4) | signoff run, rows s21, gd, mu at all five corners | met: S21 least 15.09 dB (ss_hot), gd 3.73 ps at most, mu 1.012 at least; S11 misses at ff_cold and ff_hot (-8.90, -9.05 dB; pending) |
| R7 S-parameters of an unbiased chain | sp and comp print I_ref, I1, I3 at the operating point; rfmeas.oppoint and comp.py refuse a run outside the design windows | tests/test_oppoint.py, tests/test_cli.py (unbiased operating point refused), tests/test_comp.py (dead bias refused); signoff run prints the currents at every corner | tests passed; currents printed at all five corners, all inside the windows |
| R8 two planted faults that could not fail | F2 as half the R3 leg's units; F3 as a strapped mirror drain in the layout | the [[fault]] entries, each tried at all five corners | not built yet (pending `F2`, `F3`) |
