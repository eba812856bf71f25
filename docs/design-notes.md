# Design notes: failures met on the way, with cause and fix

Each entry names the run that showed it. "Scratch" runs are exploration decks outside the
repository (ideal bias currents into unit replicas, typical corner, schematic); they are
not part of the sign-off.

## RF chain (driver, interstage, power stage)

1. **res_high_po `mult` does not divide the resistance.** The first power stage wrote R_D3
   as one 5.73 x 1 um unit with `mult=8`; the kit's subcircuit uses `mult` only in its
   mismatch term, so R_D3 was 129 ohm, not 16, and M3's drain sat at 0.44 V (scratch op,
   tt). Fix: parallel units are separate instances (and `m` only where a matched draw does
   not matter).
2. **LG1-Cgs1 resonance inside the feedback loop made the amplifier unstable.** LG1 = 2 nH
   with Cgs1 of about 0.17 pF resonated near 8.9 GHz, where the loop through R_F still has
   gain: mu = -0.25 and a 32 dB S21 peak at 8.93 GHz (scratch sp, tt). Cause: the gate
   inductor raises the gate voltage by the tank's Q just where the feedback turns
   positive (design review, notes). Fix: LG1 down to 0.87 nH and a 43 ohm res_high_po
   (R_GS) in series with the gate to damp the tank; mu then stays above 1.16 from 0.3 to
   20 GHz in the scratch runs, and the tank lies near 16 GHz.
3. **Gain short at the planned power-stage density.** M3 at 144 um and 320 uA a finger
   ran at gm/Id = 3.3 (gm3 = 69 mS) and S21 was 9-11 dB; SKY130's nfet_01v8 at
   L = 0.15 um needs about 90 uA/um for gm/Id = 5 and about 50 uA/um for 7, whatever the
   finger width (a 2-8 um finger sweep moved the current by under 8%). Fix: M1 wider
   (148 um, 81 uA a finger, gm/Id about 7) and M3 chosen by the whole chain's trade
   between its gm and the d3 pole (below).
4. **The driver's gain turned by 90 degrees in band, and S11 was -4 dB.** With M3 at 240 um
   the d3 node carried about 0.5 pF behind a 110 ohm load, a pole near 3 GHz: A_v = d3/fb
   was about +3j, so Z_F/(1 - A_v) was inductive and too large (Z_in = 78+32j ohm at
   3.1 GHz rising to 129+115j at 4.75 GHz; scratch, tt). A shunt-peaked R_D + j w L2 cannot
   resonate that capacitance once R_D > 1/(2 w C). Fix: a smaller M3 (160 um), a smaller
   CINT (1.33 pF) and L2/L3 chosen together with R_F, C_F and LG1 by a bounded search over
   the typical-corner S-parameters (scratch, fixed seed, 60 + 40 rounds of five
   candidates): S21 17.0 dB least, S11 -14.0 dB, mu 1.17, gd +/-3.2 ps in that search.

## Benches

5. **The main bench's breakpoint grid did not hold.** A PULSE source meant to force a time
   point every 2.5 ps set breakpoints only near its first edge: the burst's flat top got 79
   time points over 10 periods, 8 a period (`signoff sim ... main --corner tt`, stand-in
   bias). Fix: a PWL triangle repeated with `r=0` from 2.998 us, whose every corner is a
   breakpoint: at most 2.6 ps between points over the burst and the ring-down window.

## Bias (bias_ref, bias_mirror)

Runs: the bias blocks' own deck `benches/blocks/bias.sp` (and `bias_supply.sp`,
`bias_headroom.sp`, `bias_step.sp`) at the five corners, schematic.

6. **An NMOS source-follower level shift cannot put the R3 replica at M3's drain
   voltage.** nfet_01v8 at L = 0.15 um needs Vgs = 1.16 V at 320 uA, so a follower leaves
   the unit's drain only about 0.2 V above vg3 (0.07 V below it at ff_hot), and
   pfet_01v8's |Vth| of 1.0-1.16 V rules out a PMOS shift. Fix: the unit M3 is fed from vdd
   through R_F = 80 x 33.8 ohm (M3's load per finger), and an NMOS-pair amplifier holds
   its drain at a resistor-ratio reference vdd - 9 I_K R; the unit's current is then set
   by resistor ratios, not by a PMOS copy.
7. **K = 4 left too little headroom at ss_cold.** MPB's diode takes 1.18 V there and the
   reference's knee sat near 1.5 V. Fix: K = 8 and a PMOS W/L of 320.
8. **The one-finger replica tracks a many-finger device only to about +5% (ss) and -4%
   (ff).** The kit scales the corner's Vth shift with the instance's total W and W L.
   Kept and reported (docs/review.md, R5): the ratios stay within +/-10%.
9. **The monitor read 2% high** (channel-length modulation at Vds = vdd), and a cascode
   gated at vcas read 2% low. Fix: a cascode gated at vdd: within 1%.
10. **vcas from a cascoded copy through RC left that cascode 0.05 V at ss_hot.** Fix: an
    uncascoded quarter unit into RC.
11. **vcas from a diode gave M1's Vds from 0.19 to 0.48 V over corners and put M2 in
    triode at ff_hot.** Fix: vcas = vg1 + I RC, which follows M1's own gate drive.
12. **The R3 amplifier's offset was 10-12 mV at the hot corners** (its vbn-copied tail in
    triode under an 8/2 pair). Fix: a 40/1 pair, and RA on MAA's drain to match Vds.
13. **The I_K copy was 2.3% high at ff_cold.** Fix: a cascode on MNK gated at vdd.
14. **ngspice traps met:** `reset` inside a control loop drops `save @m...`, so the saves
    are repeated after each reset; `ln` is a function name and cannot be a `.param`.

Open from these runs (pending, corners are the next step): at ff_hot M2 keeps only
0.06 V over its Vdsat and M3's drain sits at 0.67 V (I1 9.8 mA, I3 38.9 mA); with a dead
reference vg3 floats high and I3 is 6-25 mA, which bears on the F1 fault's power figure.

## Method

15. **Scratch decks without signoff's start-up file differ from the sign-off runs.** The
    RF chain's first search ran plain ngspice; signoff's `.spiceinit` sets
    `ngbehavior=hsa`, and with it the same netlist at tt gives I1 = 5.88 mA and
    I_ref = 64.2 uA, against 6.57 mA and 62.6 uA without (an operating-point deck of
    the whole IP, run both ways). Fix: exploration decks run with signoff's start-up file
    (`SPICE_USERINIT_DIR` set to its folder) or through `signoff sim`; every figure in
    README.md and docs/review.md comes from a signoff run, and the scratch figures of
    entries 1-4 are labelled as such.
