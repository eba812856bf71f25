==============================
snare-band: design review table
==============================

1. Scope
========

This table holds each finding of the design reviews: R1-R8 from the review of the plan,
N1-N8 from the review of the first cut and N9-N12 from the review of the plan for drawing
and the model. Each row gives the failing case, its severity, the fix or the reason for
none, the test or run that covers it, and its result now. Serious means a binding row
misses now or would after extraction; minor means a figure or record is wrong or weak.

"signoff run" is ``signoff run signoff/snare_band.toml``, whole: five corners and 30
fixed-seed mismatch samples at tt, on the drawn core's extraction (capacitance) with the
five inductors put back. Results marked "schematic" come from the same run before the core
was drawn, or from the scratch runs that doc/design_notes.rst names.

2. Findings
===========

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 25 16 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result now
   * - R1
     - Reference pair at L = 0.15 um gives sigma(I_ref)/I_ref of 12-34% against 5%
     - serious
     - bias_ref: MNA 10/3 um, MNB eight separate 10/3 um instances (K = 8), PMOS pair
       480/1.5 um, I_ref R_S = 0.22 V; separate instances, no ``m``
     - signoff run, rows iref_mc and s21_mc (30 samples)
     - met, extracted: sigma/mean 0.0146 (limit 0.05); S21 at 4 GHz 16.43 dB in the worst
       sample. Drawn with MNA at the centre of a 3 x 3 array of MNB, MPA/MPB interdigitated
   * - R2
     - At 1.62 V the ramp ends at the crossing, and a dead reference passes
     - serious
     - rfmeas.startup: t_cross from the ramp; settle_us = 20 us - t_cross when the final
       I_ref is under 25 uA
     - tests/test_startup.py, tests/test_cli.py; fault F1 on ref_start and main
     - tests pass; ref_start 0 us at all five corners (extracted); F1, planted in the
       schematic and the layout, caught at all five corners (settle 10-11.8 us, main gain
       -1.6 to 3.0 dB)
   * - R3
     - Constant-gm law leaves 9-13 mA in the class-A stage at ss_cold
     - serious
     - M3 sized for ss_cold: 96 fingers, I3 16.2 mA at ss_cold, 27.6 mA at tt
     - signoff run, row comp at five corners
     - met, extracted: gain change at 2 dBm out -0.75 dB at ss_cold (the worst), I3
       16.4 mA there
   * - R4
     - Uncascoded M3 at ff 1.98 V peaks at 2.3 V, beyond the model's 1.95 V
     - serious
     - R_D3 (23.7 ohm) drops I3 R_D3 below vdd, tracked by the R3 replica
     - signoff run, project row stress at five corners
     - met, extracted: worst 1.87 V at ff_cold. Misses at the crossing ff MOS, high R,
       -40 C, 1.98 V (1.99 V, extracted; pending ``crossing_ff_highrc_cold``)
   * - R5
     - Diode replicas at L = 0.15 um copy I3 1.4-1.6x and I1 0.75-0.8x
     - serious
     - Stacked replicas at their devices' drain voltages (R1 under M2 at vcas; R3 fed
       through RF at M3's drain voltage, held by an amplifier)
     - signoff run, project rows i1_ratio and i3_ratio (+/-10% of design) at five corners
     - met, extracted: I1/I_ref 0.984-0.999 of design, I3/I_ref 1.002-1.024
   * - R6
     - M3 at the driver's density puts the d3 pole at 1.1-2.0 GHz
     - serious
     - M3 at its own density (287 uA a finger at tt), CINT 3.3 pF, L2/L3 tuned
     - signoff run, rows s21, gd, mu at five corners
     - met, extracted: S21 least 14.71 dB (ss_hot), gd 10.8 ps at most, mu 1.026 at least
   * - R7
     - S-parameters can come from an unbiased chain
     - serious
     - Static start-up; sp and comp print I_ref, I1, I3 and rfmeas refuses a dead bias
     - tests/test_oppoint.py, tests/test_cli.py, tests/test_comp.py
     - tests pass; windows widened so that a copy slip gives figures (N11)
   * - R8
     - Two planted faults as planned could not fail anything
     - serious
     - F2 as the R3 replica's feed resistor drawn as two units in series; F3 as a strapped
       mirror drain in the layout
     - [[fault]] entries at five corners
     - caught at all five corners, extracted: F2 by i3_ratio (0.553-0.566), and at ss_cold
       by op1db on the model (0.84 dBm); F3 by LVS
       (MPQ 90 um and MPL 150 um drawn where the schematic has 120 and 120)
   * - N1
     - S11 -8.90 dB at ff_cold, -9.05 dB at ff_hot; the R and C corner alone moved it 2.8 dB
     - serious
     - CIN 7.3 pF (-j5.5 ohm at 4 GHz) and a retune over the five corners
       (doc/design_notes.rst, entry 18)
     - signoff run, row s11; decomposition rerun (scratch corners)
     - met on the schematic: worst -13.23 dB (ss_hot), target -11.5 dB; R and C corner alone
       -13.90/-14.19 dB, MOS corner alone -17.05/-15.65 dB. Extracted, after the inductor
       retune (entries 26-27): worst -11.37 dB (ss_hot), -16.05 dB at tt
   * - N2
     - Gain change -0.96 dB at ff_hot, M3's drain at 0.72 V
     - serious
     - Drain drop per finger cut, M3 at 96 fingers, R_D 121 ohm (entry 19), with the lead
       and the new inductor model in place
     - signoff run, rows comp and stress; comp prints core vdd, Vds of M2 and M3
     - met: schematic -0.04 to -0.44 dB (target +/-0.5 dB); extracted -0.05 to -0.75 dB,
       stress 1.87 V; M3's drain 0.90-1.40 V
   * - N3
     - The bias amplifier's loop has no stability row
     - serious
     - ``loop`` bench: each bias loop (R3 amplifier, R1 stack) cut at a gate with the core's
       loads, Middlebrook's double injection
     - signoff run, locked row bias_loop
     - met, extracted: least phase margin 98.1 deg (ss_cold), crossover 3.7-7.4 MHz
   * - N4
     - No bench has a supply lead; the 80 pF resonates with 1 nH at 0.56 GHz
     - serious
     - The stated lead in sp, comp, startup, main and loop; the bypass split with RQ to
       damp the resonance (entry 16)
     - signoff run, rows mu, ring, s21, comp, main; sp prints zvdd_max_ohm
     - met, extracted: mu 1.026 least (0.05 before the damping), ring -67.1 dB worst,
       supply impedance at most 9.4 ohm
   * - N5
     - I_ref trace alternates 2% every step in the main bench
     - minor
     - ``method=gear`` in the transient decks (entry 20)
     - main bench's I_ref trace at ss_cold
     - 2.85 uA before, 0.019 uA peak to peak after
   * - N6
     - Design notes and bias_mirror.spice disagree on MNK's cascode; comments cite a plan
     - minor
     - Entry 13 corrected to the netlist; comments that cite a plan or review removed from
       the touched files
     - reading of ip/ and doc/
     - done for the files touched in this change
   * - N7
     - The review table had no failing case or severity, and lived in docs/
     - minor
     - docs/ moved to doc/; this table
     - this file
     - done
   * - N8
     - S21 peaks at 8-9 GHz above the in-band gain; mu 1.30 there
     - minor (margin to watch)
     - No circuit change; the inductor retune on the extracted core bounds mu above
       1 GHz at 1.25 (entry 27)
     - row mu at five corners, extracted; mu above 1 GHz from the same runs
     - extracted: mu above 1 GHz 1.57 least (ff_cold, 7.6 GHz); S21 peaks out of band at
       1.3 GHz, 21.0 dB at ff_cold against 18.6 dB in band
   * - N9
     - F1 and F2 patch only the leaf schematics, which stop reaching the simulation once drawn
     - serious
     - Once drawn, each circuit fault patches the leaf schematic and the layout script, with
       ``build = "make layout"``
     - [[fault]] entries F1_ref_start, F1_main, F2_i3_ratio with ``build = "make layout"``
     - caught at all five corners on the extraction (figures under R2 and R8)
   * - N10
     - The DC operating point rested on the inductor model's 4 GHz loss
     - serious
     - ind_q10 with a small series rdc and the rest of the loss across L; the lead at
       0.05 ohm series, 251 ohm across (entry 17)
     - comp's operating point (core vdd, Vds of M2, M3); mu and ring at five corners;
       sp's supply impedance
     - extracted: core vdd 1.618-1.977 V; M2's Vds 0.34 V least (ff_hot); supply impedance
       7.7-9.4 ohm; every sp and comp row also met with all five inductors at 0.01 ohm
       and at the top of their stated DC resistance range
   * - N11
     - F2 had no row it is sure to fail; a halved I3 crashed comp's window
     - serious
     - Project rows i1_ratio, i3_ratio; operating-point windows widened; the project row
       op1db (model.op1db_dbm >= 2 dBm at every corner) with a second F2 entry on it
     - F2_i3_ratio and F2_op1db at five corners
     - caught, extracted: i3_ratio 0.556 (tt), 0.553 (ss_cold), 0.555 (ss_hot), 0.559
       (ff_cold), 0.566 (ff_hot); I3 8.8-27.5 mA. Model: op1db 0.84 dBm at ss_cold (fails),
       5.18 (tt), 3.88 (ss_hot), 5.40 (ff_cold), 8.22 dBm (ff_hot); design notes, entries
       36 and 38
   * - N12
     - model_s21 has no fair reference once the core is flat
     - serious
     - Block decks on the leaf schematics with the estimated wire loads in
       model/wire_loads.spice, which only the model's decks include; the bench prints
       s21_sch_less_ext_db beside s21_err_db
     - the model bench at five corners (signoff run)
     - met: s21_err_db 0.29-0.69 dB (ss_cold worst), of which the extraction's share is
       0.34-0.74 dB; the model against the schematic chain within 0.05 dB (entries 35, 38)
