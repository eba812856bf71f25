==============================
snare-band: design notes
==============================

1. Scope
========

These notes keep each design failure met on the way, with its cause and fix, in the order
met. Each entry names the run that showed it. "Scratch" runs are exploration runs outside
the repository, through ``signoff sim`` on a copy of the project with one change applied,
on the schematic with estimated wire loads; they are not part of the sign-off. Figures of
the sign-off itself are in README.md and doc/design_review.rst.

2. First cut
============

2.1 RF chain
------------

1. **res_high_po ``mult`` does not divide the resistance.** The first power stage wrote R_D3
   as one 5.73 x 1 um unit with ``mult=8``; the kit's subcircuit uses ``mult`` only in its
   mismatch term, so R_D3 was 129 ohm, not 16, and M3's drain sat at 0.44 V (scratch op,
   tt). Fix: parallel units are separate instances (and ``m`` only where a matched draw does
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

2.2 Benches
-----------

5. **The main bench's breakpoint grid did not hold.** A PULSE source meant to force a time
   point every 2.5 ps set breakpoints only near its first edge: the burst's flat top got 79
   time points over 10 periods, 8 a period (``signoff sim ... main --corner tt``, stand-in
   bias). Fix: a PWL triangle repeated with ``r=0`` from 2.998 us, whose every corner is a
   breakpoint: at most 2.6 ps between points over the burst and the ring-down window.

2.3 Bias
--------

Runs: the bias blocks' own deck ``benches/blocks/bias.sp`` (and ``bias_supply.sp``,
``bias_headroom.sp``, ``bias_step.sp``) at the five corners, schematic.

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
   Kept and reported (doc/design_review.rst, R5): the ratios stay within +/-10%.
9. **The monitor read 2% high** (channel-length modulation at Vds = vdd), and a cascode
   gated at vcas read 2% low. Fix: a cascode gated at vdd: within 1%.
10. **vcas from a cascoded copy through RC left that cascode 0.05 V at ss_hot.** Fix: an
    uncascoded quarter unit into RC.
11. **vcas from a diode gave M1's Vds from 0.19 to 0.48 V over corners and put M2 in
    triode at ff_hot.** Fix: vcas = vg1 + I RC, which follows M1's own gate drive.
12. **The R3 amplifier's offset was 10-12 mV at the hot corners** (its vbn-copied tail in
    triode under an 8/2 pair). Fix: a 40/1 pair, and RA on MAA's drain to match Vds.
13. **MNK needs no cascode.** vref3 sits near vbn (0.76-1.32 V over the corners), so MNK,
    half of MNA at the same length, copies I_ref/2 at nearly MNA's Vds; the I3 copy ratio
    stays within -0.8% to +5.5% over the five corners (sp bench, ``i3_ratio``). An earlier
    version of this note said a cascode had been added to MNK; the netlist never had one.
14. **ngspice traps met:** ``reset`` inside a control loop drops ``save @m...``, so the saves
    are repeated after each reset; ``ln`` is a function name and cannot be a ``.param``.

These runs left M2 with 0.06 V over its Vdsat and M3's drain at 0.67 V at ff_hot; entry 19
closes that.

2.4 Method
----------

15. **Scratch decks without signoff's start-up file differ from the sign-off runs.** The
    RF chain's first search ran plain ngspice; signoff's ``.spiceinit`` sets
    ``ngbehavior=hsa``, and with it the same netlist at tt gives I1 = 5.88 mA and
    I_ref = 64.2 uA, against 6.57 mA and 62.6 uA without (an operating-point deck of
    the whole IP, run both ways). Fix: exploration decks run with signoff's start-up file
    (``SPICE_USERINIT_DIR`` set to its folder) or through ``signoff sim``; every figure in
    README.md and doc/design_review.rst comes from a signoff run, and the scratch figures of
    entries 1-4 are labelled as such.

3. Corners, supply lead and mismatch on the schematic
=====================================================

Runs: ``signoff sim signoff/snare_band.toml BENCH`` on scratch copies (five corners), and
``signoff run signoff/snare_band.toml`` for the final figures.

16. **The supply lead resonated with the bypass and mu fell below zero.** With the stated
    lead (1 nH, 0.05 ohm in series, 251 ohm across) in every bench, the lead and the core's
    80 pF resonated near 0.56 GHz; the class-A current and the driver's load share the
    core's vdd node, S12 rose to -39 dB there and mu fell to 0.05 at tt and
    -0.61 at ff_cold near 0.6 GHz. Cause: an ideal supply at the core's pin had hidden the
    resonance. Fix: a quarter of the bypass stays on vdd and three quarters sit behind RQ,
    ten res_high_po units in parallel (about 10 ohm, near sqrt(L/C) of the lead with the
    direct part); mu's least value returned to the low-frequency limit set by the DC
    blocks (1.006-1.013), and the peak supply impedance is now 7.8-9.2 ohm (sp bench,
    ``zvdd_max_ohm``). Six, ten, fourteen and twenty units gave the same mu.
17. **The inductor model put its 4 GHz loss in the DC path.** ind_q10 as L in series with
    R = omega L / Q set M3's drain through LD3's 17.6 ohm and the lead's 2.5 ohm; a part
    with Q = 10 at 4 GHz can have a small fraction of that at DC. Fix: ind_q10 keeps a
    stated series DC resistance (rdc) and places the rest of the loss across the
    inductance, so Q = 10 at 4 GHz exactly; M3's drain drop is now R_D3's own. With LD3 at
    0.1 ohm and R_D3 unchanged, M3's drain rose to 1.39 V at tt and stress reached 1.80 V.
18. **S11 missed at the fast corners because the match rested on MIM reactances.** Before:
    S11 worst -8.80 dB at ff_cold and -8.93 dB at ff_hot; the decomposition (scratch
    corners on the damped core) gave -11.98 dB at tt, -9.11 dB at tt with low R and C,
    -11.69 dB with high R and C, -11.85 dB for ff MOS at -40 C with nominal R and C and
    -11.82 dB for ss MOS at 85 C. CIN (2.08 pF, -j25 ohm at 3.1 GHz) made most of the
    input's reactance, and the input resistance, which follows R_F absolutely, moved from
    42 to 82 ohm over the R and C corners. Fix: CIN 7.3 pF (-j5.5 ohm at 4 GHz), then
    R_F, C_F, R_GS, R_D, CINT and the inductors chosen by a Nelder-Mead search on the
    worst S11 of the five corners, with S21 >= 15.5 dB, mu >= 1.005 and gd <= 15 ps as
    penalties (scratch, 250 evaluations). After, on the final netlist: tt -17.26 dB, tt
    with low R and C -13.90 dB, with high R and C -14.19 dB, ff MOS at -40 C -17.05 dB,
    ss MOS at 85 C -15.65 dB; worst of the five corners -13.23 dB at ss_hot. The R and C
    corner still moves S11 by about 3 dB because the input resistance follows R_F, but
    the reactance left in band is small, so the match holds 1.7 dB inside the target.
19. **Compression reached -0.75 dB at ss_hot and -0.63 dB at ff_hot with the lead.** M3's
    drain sat at 0.75 V (ss_hot) and 0.78 V (ff_hot) under R_D3's drop, and at ss_cold the
    power stage ran out of current (13.9 mA for 8 mA peak). Fix, in three steps: the drain
    resistance per finger cut from 33.8 to 28 ohm x 80 (drains 0.91 V and 0.99 V; stress
    1.85 V at ff_cold); M3 grown from 80 to 96 fingers at the same drop per finger (R_D3
    and the replica's RF scaled together), so I3 is 16.2 mA at ss_cold; R_D from 130 to
    121 ohm, which gives M2 0.37 V of Vds at ff_hot and 0.44 V at ss_hot. Gain change at
    2 dBm out is now -0.04 to -0.44 dB over the five corners (was -0.06 to -0.75).
20. **Trapezoidal integration rang in the monitor branch (finding N5).** The main bench's
    I_ref trace alternated every step, 2.85 uA peak to peak at ss_cold between 1.5 and
    3 us, even with the supply lead in place. Fix: ``.options method=gear`` in the
    transient decks (main, startup, comp); the alternation fell to 0.019 uA, and gain,
    ring and I_ref moved by at most 0.01 dB, 0.03 dB and 0.001 uA.
21. **Large MIM capacitors are written as units.** The kit's MIM generator offers plates
    of at most 30 x 30 um in its dialog (its draw procedure itself draws larger plates
    that pass DRC), so the schematics give every capacitor above that as units with
    ``m`` on the kit's device, where no matched draw matters: CIN 4 x 30 um, CINT
    4 x 20 um, COUT 4 x 22.4 um, the bias bypass 4 x 22.3 um and the supply bypass
    64 x 25 um. LVS compares a MIM's area only, so one plate of the same area also
    matches; in simulation 16 units of 25 um give 0.9% more than one 100 um plate (their
    perimeter term), and ``m=10`` on a res_high_po gives one tenth of one unit.
22. **A .param is no vector in a control block.** ``let r = r1_ratio`` failed with "no such
    vector"; ``.csparam`` makes the design copy ratios visible to the sp bench's control.

4. Corner crossings
===================

Each block's shortest bench ran once at the crossings the ranges allow, outside CI, from a
scratch configuration with these corners: ff MOS, low R and C, 85 C, 1.62 V (ff_hot_lowv);
ss MOS with low R and C at -40 C and 85 C, 1.62 V (ss_lowrc_cold, ss_lowrc_hot); ff MOS
with high R and C at -40 C and 85 C, 1.98 V (ff_highrc_cold, ff_highrc_hot). Slow and cold
is the locked ss_cold. They ran first on the schematic, before drawing, and again on the
extracted core with the final inductors; the table gives the second run, whose figures lie
within 1 dB and 0.04 V of the first.

=================  =======  ======  =======  =========  =======  ========  =======  =======
crossing           S11 dB   S21 dB  comp dB  stress V   main dB  loop deg  I_ref    power
=================  =======  ======  =======  =========  =======  ========  =======  =======
ff_hot_lowv        -12.75   13.43   -2.31    1.66       13.13    96.7      106 uA   95.5 mW
ss_lowrc_cold      -13.09   17.61   -0.20    1.47       17.54    97.4      64 uA    55.8 mW
ss_lowrc_hot       -11.28   10.68   -3.67    1.95       10.39    error     111 uA   96.3 mW
ff_highrc_cold     -13.37   18.31   -0.31    1.99       18.29    99.3      38 uA    40.7 mW
ff_highrc_hot      -13.92   17.57   -0.14    1.70       17.69    99.7      60 uA    63.9 mW
=================  =======  ======  =======  =========  =======  ========  =======  =======

Start-up settled at 0 us in every crossing, mu stayed above 1.008 and ring under -89 dB.

23. **Hot, low-R crossings at 1.62 V squeeze both stages out of saturation.** The
    constant-gm bias sets currents as 1/(mu R^2), so the drops I R_D and I R_D3 grow as
    1/(mu R): at ss_lowrc_hot I_ref is 111 uA, M2 keeps 0.22 V of Vds and M3's drain sits
    at 0.59 V, so S21 falls to 10.7 dB, the gain change at 2 dBm out to -3.7 dB and main
    to 10.4 dB; the R3 amplifier's input falls with d3r to 0.59 V and its loop loses its
    gain (|T| under 1, the loop bench stops with an error). ff_hot_lowv misses comp
    (-2.3 dB) for the same reason. The opposite end, ff MOS with high R at -40 C and
    1.98 V, leaves the smallest drop and M3's drain at 1.54 V, and stress reaches 1.99 V.
    No resistive drop serves both ends: the drain's DC spread (0.59 to 1.54 V) is wider
    than the window between compression and stress. The mend is a change of the
    architecture, a DC path around the drop resistors: the architecture's fallback, a
    cascode M4 on M3 with LD3 to vdd (it splits the stress and fixes M3's drain by a
    bias), and R_D beside L2 rather than in series. Until then the three crossings stand
    in signoff/pending with these figures.

5. Drawing and extraction
=========================

Runs: ``make layout`` and ``signoff run signoff/snare_core.toml`` (DRC, LVS, extraction),
and ``signoff sim`` or ``signoff run signoff/snare_band.toml`` on the extracted core, in
scratch copies of the project while the layout was built.

24. **res_high_po at l = 0.5 um fails Magic's DRC (P+ poly.1a).** R_GS and RQ were drawn
    with 0.5 um units; KLayout passed them, Magic did not. Fix: 0.55 um units (R_GS 35 ohm,
    RQ 10.4 ohm); the schematic figures moved by under 0.15 dB.
25. **Magic adds metal4-to-metal3 overlap capacitance across every MIM.** The extraction
    gives each MIM 4.3-4.7% more capacitance than the device alone (CIN 343 fF, COUT
    197 fF, CINT 162 fF, C_F 19 fF). It is kept as extracted; a lower contact cover on the
    top plate halves it, which was not needed for any row.
26. **Extraction cost 2.4 dB of S11 at the slow corners.** On the first extraction S11
    reached -10.79 dB at ss_hot and -10.85 dB at ss_cold (0.8 dB inside the limit), from
    the MIM bottom plates (rfin 62 fF, d3 38 fF, g3 36 fF to vss), the extra MIM
    capacitance and the routing on fb and g1. Fix: the off-core inductors, which need no
    layout change, retuned on the extracted core by a Nelder-Mead search over the five
    corners (scratch): LG1 1.42 to 1.69 nH, L2 2.55 to 2.26 nH, L3 0.24 to 0.13 nH.
27. **The first retune took mu to 1.0005 out of band.** A search bounded only by mu's
    least value (set by the DC blocks at 0.1 GHz, about 1.008) raised LG1 to 1.96 nH and
    gave S11 -12.62 dB, but the LG1-Cgs1 resonance fell to about 7.3 GHz, and mu there
    dropped to 1.019 at ff_cold, and to 1.0005 with every inductor at the top of its DC
    resistance range. Fix: the search bounds mu above 1 GHz at 1.25 as well. With R_GS
    free in the same search (three units, 0.55 um and up) it stayed at its least value,
    because damping the tank costs S11 at the slow corners. Result: S11 -11.78 dB worst
    (ss_hot), mu above 1 GHz 1.257 at ff_cold (7.3 GHz).
28. **signoff judges no row whose bench simulates a cell without layout.** The loop bench
    cut the bias loops in the bias_mirror schematic, and with the core drawn the row
    bias_loop stopped with "bias_ref has no layout". Fix: the bench cuts the loops in the
    extracted core; the fingers to cut are found by their terminal nets (xmaa: drain
    xmir_ad, gate xmir_d3r, source xmir_tl; xm1u: drain xmir_m1d, gate vg1), their count
    and size taken from the schematic, and any other count fails the run. The margins on
    the extraction lie within 0.2 degrees of the schematic's.
29. **The supply wiring was drawn for connectivity, not for the class-A current.** The RF
    block's vss tab (2 um metal3), vdd and doutr tabs (2 um metal2) and two via1 cuts a
    strip of M3 carried up to 58 mA at ff_hot, against the kit's average-current limits at
    90 C (metal1 and metal2 2.8 mA/um, metal3 and metal4 6.8 mA/um, via1 0.29 mA a cut).
    Fix: every segment of the I3 and I1 paths resized, with its current and width written
    beside it in the layout script; the least margin is now 29%, the vdd path drops about
    33 mV and the vss path 15 mV at ff_hot, and the core grew by 2 um.
30. **Magic cannot stack via4 on a MIM's top plate, and batch Magic exits 0 after a Tcl
    error.** The top plate is Magic's MIM contact type, which a via4 replaces; the vdd
    trunk lands on a metal4 tongue beside CB1 instead. The top script catches every step
    and exits 1, and ``make layout`` deletes the old GDS first and checks that a new one
    was written.

6. The model
============

Runs: ``signoff sim signoff/snare_band.toml model`` at the five corners (the block runs,
the fit and the model), in the project and in a scratch copy with F2 planted, and scratch
transients of the whole chain (extracted and schematic side by side, 20 ns, DFT over the
last 4 ns) as the transistors' reference for compression.

31. **Compression fitted to the power stage alone read 3 dB high.** The first fit drove the
    power stage at d3 with a sine and put its AM-AM at the output; it gave OP1dB 8.66 dBm
    at ff_hot, where the extracted chain compresses by 1 dB at about 5.3 dBm. At that drive
    the driver itself is 1.1 dB into compression. Fix: the driver block runs twelve input
    levels too (loaded by the power stage), and the model's one AM-AM is fitted to the two
    stages in cascade.
32. **A pure sine at d3 misses the driver's harmonics.** With F2 at ss_cold the power stage
    compressed by 0.68 dB in its block and by 1.18 dB in the chain at the same d3
    amplitude; the driver's second harmonic at d3 is 13% of the fundamental there. Fix: the
    power stage is driven with the first three harmonics of d3, amplitude and phase, from
    the driver block at each level.
33. **A harmonic drive that starts away from zero moves g3's bias for 20 ns.** The first
    harmonic drive started at 0.27 V; CINT carried that step to g3, whose DC sat 0.13 V low
    in the measuring window (RB CINT is 17 ns), and the stage showed 0.5 dB of gain
    expansion. Fix: the time origin moves to the fundamental's rising zero.
34. **Rapp's curve never falls, the cascade does.** Past saturation the cascade's output
    fell from 1.165 to 1.075 V at ff_hot; the fit ran Rapp's p to 182, and the model's
    transient then stopped with "timestep too small". Fix: the fit uses the levels up to the
    output's peak and holds p within 0.3-20.
35. **The estimated wire loads undercount the drawn core.** The block decks use 10 fF on each
    RF net (model/wire_loads.spice); the extraction puts 407 fF on rfin, 399 fF on fb,
    303 fF on dout and 206-211 fF on d3, g3 and out (MIM bottom plates, pads and routes).
    The schematic chain's S21 at 4 GHz lies 0.53-0.93 dB above the extracted chain's, which
    is nearly all of s21_err_db (0.47-0.88 dB); the model against the schematic chain
    differs by under 0.05 dB. The estimates stay as they were planned, so that the figure
    shows the extraction's share; ss_cold keeps 0.12 dB of margin.
36. **F2 moves OP1dB both ways.** With the R3 feed resistor doubled, I3 falls to 0.55 of its
    design value. OP1dB on the model falls from 4.48 to 1.75 dBm at ss_cold (caught by
    op1db), from 7.90 to 6.28 dBm at tt and from 10.23 to 6.77 dBm at ff_cold, but rises
    from 4.06 to 4.71 dBm at ss_hot and from 5.29 to 9.13 dBm at ff_hot: with less current
    the drain sits higher above the knee, and the gate drive swings the stage into class AB.
    The extracted chain with F2 at ss_cold agrees: comp gives -1.88 dB at 2 dBm out.

7. Output match
===============

Runs: ``signoff sim signoff/snare_band.toml sp main comp`` at the five corners on the
extracted core, each attempt in a scratch copy of the project, and ``signoff run`` whole on
the third. The sizes were first chosen by scratch searches that re-ran the sp deck on the
extraction with the off-core values, COUT and R_LD changed (Nelder-Mead, about 40
evaluations each, most 4 GHz gain at ss_cold with S22 and S11 as penalties).

37. **S22 missed -10 dB because M3 gives its drain too little real part at the slow
    corners.** Before: S22 worst -7.27 dB (ss_cold), -8.16 dB at tt and -10.79 dB at
    ff_hot. De-embedded from S22, the drain holds M3's output conductance, 7.4 to 9.3 mS at
    ss_cold and 12.8 to 13.2 mS at ff_hot, with 0.41 to 0.47 pF. LD3 at 7 nH resonated that
    capacitance near 2.8 GHz, below the band, so the output read 55 to 106 ohm with up to
    -j52 ohm at ss_cold. A match within -10 dB needs at least 10.4 mS at the drain once its
    capacitance is tuned out. Three attempts added a real part in three ways. The table
    below gives S22 worst over the band at each corner, with comp at ss_cold, S21 least
    (ss_hot) and mu least (ff_cold).

    ============================================  ======  =======  ======  =======  ======  =====  =====  =====
    attempt                                       tt      ss_cold  ss_hot  ff_cold  ff_hot  comp   S21    mu
    ============================================  ======  =======  ======  =======  ======  =====  =====  =====
    before (LD3 7 nH, LOUT 0.23 nH, COUT 4 pF)    -8.16   -7.27    -8.08   -8.95    -10.79  -0.64  15.23  1.008
    1: LD3 3.3 nH                                 -12.28  -11.06   -12.30  -13.37   -16.62  -0.82  14.06  1.008
    2: LD3 3.9 nH, LOUT 0.47 nH, COUT 7.2 pF      -12.87  -11.23   -12.23  -14.51   -16.86  -0.76  14.37  1.026
    3: R_LD 371 ohm, LOUT 0.82 nH, COUT 7.2 pF    -14.08  -11.28   -12.17  -18.31   -21.94  -0.75  14.71  1.026
    ============================================  ======  =======  ======  =======  ======  =====  =====  =====

    Attempt 1 moves LD3's resonance into the band. R_D3's 23.7 ohm, in series with the
    smaller LD3, then adds 2.3 to 5.0 mS, most at the bottom of the band, where it is least
    needed. Attempt 2 keeps LD3 a little larger and lets LOUT act as the series arm of a
    low-pass match on the drain's capacitance, with COUT grown so that the pair resonates
    below the band. The larger COUT also lowers the output's high-pass corner, which lifts
    mu at 0.1 GHz from 1.008 to 1.026 at ff_cold. Attempt 3 keeps LD3 at 7 nH and sets the
    real part with R_LD, one res_high_po unit of 2.85 x 2.0 um across LD3 in the core. It
    carries no DC because LD3 shorts it, and its 2.5 mS is flat over the band, so the same
    S22 costs the least S21.

    Cause of the limit: every conductance added at the drain takes signal current from M3,
    and at ss_cold its class-A current of 15 mA is what holds the compression row. Attempts
    2 and 3 and the searches around them lie on one line, about 0.4 dB of 4 GHz gain and
    0.1 dB of compression at ss_cold for S22 = -11.2 dB there. Attempt 1, without LOUT,
    lies 0.3 dB of gain below it. A lossless transformation alone (LOUT 0.8 nH with LD3 at
    7 nH) kept the current but reached only -8.5 dB at ss_cold, because the drain's Q of
    about 1.3 narrows it across the 43% band, and it raises the drain swing toward the
    stress row. Fix: attempt 3. Every binding row stays met in ``signoff run`` (comp
    -0.75 dB at ss_cold, stress 1.87 V at ff_cold, S11 -11.37 dB at ss_hot), and also with
    every inductor at 0.01 ohm and at the top of its DC resistance range. Note that the
    larger COUT gives the burst a slower low-frequency tail, so ring rose from -92 to
    -67 dB at ss_cold. Of the corner crossings, ff_highrc_cold's stress rose from 1.99 to
    2.03 V and ff_hot_lowv's comp from -2.31 to -2.54 dB, both rows already open.
38. **The model after the output match.** With R_LD, COUT 7.2 pF and LOUT 0.82 nH the
    output impedance at 4 GHz reads 65-107 ohm in series with 0.87-1.22 nH, and the power
    stage's gain now falls over the band at three corners, so fp2 comes out at 15-31 GHz
    there. In ``signoff run`` s21_err_db is 0.29-0.69 dB (ss_cold worst), the extraction's
    share 0.34-0.74 dB, and OP1dB 3.51 dBm (ss_hot) to 9.17 dBm (ff_cold). F2 gives OP1dB
    0.84 dBm at ss_cold (caught), 5.18 dBm at tt, 3.88 dBm at ss_hot, 5.40 dBm at ff_cold
    and 8.22 dBm at ff_hot.
39. **The corner crossings after the output match.** The three crossings that missed rows
    were run again on the extracted core (scratch ``signoff run`` of a configuration with
    those corners and the sign-off benches). The added load costs a little more where the
    stages already sat at the knee: ss_lowrc_hot gives S21 10.03 dB, comp -4.14 dB, main
    9.76 dB and stress 1.99 V (the R3 loop again without gain), ff_hot_lowv comp -2.54 dB
    with S21 12.79 dB, and ff_highrc_cold stress 2.03 V. Mu stayed above 1.025, S22 under
    -13.8 dB and ring under -64 dB. The cause and the mend are those of entry 23.

8. Release 2 on the schematic
=============================

Runs: ``signoff sim crossings/crossings.toml BENCH --schematic --samples 0`` at the ten
corners (the five sign-off corners and the five crossings), and scratch searches that
re-ran the sp deck of the schematic with the off-core inductors and the core's passives
changed (Nelder-Mead, about 300 evaluations of all ten corners each, S11, S21 and mu with
S22 and the group delay as penalties).

40. **With R_D beside L2 the first cut's mu fell to 0.04 at 1.7 GHz.** The tank at d2
    shorts the driver's load below the band, and with release 1's C_F of 0.4 pF the input
    kept no real part there (S11 -0.2 dB at 1.9 GHz, S21 still 18 dB). Fix: C_F 4.1 pF,
    four units, so that R_F loads the input below the band too and its reactance is small
    in band (the larger C_F also narrows the feedback's phase turn over the band).
41. **LD3 at 2-4 nH, resonant with dout near the band, gave S22 of -2.5 to -5 dB.** The
    cascode leaves dout about 0.35 pF, so the tank tuned at the band centre would need
    4.5 nH, and the output match built for 7 nH no longer fitted. Fix: LD3 stays at 7 nH,
    with COUT 9.1 pF and LOUT 0.44 nH retuned around it.
42. **A search that was free to lower R_LD took it to 67 ohm and the gain change at
    2 dBm out to -0.71 dB at ss_cold.** R_LD takes the drain current that the 50 ohm load
    does not, and I3 is least at ss_cold. Fix: R_LD held at 105 ohm (two 210 ohm units);
    S22, a stretch row, then misses at the slow and high-R corners (about -8.3 dB).
43. **mu fell to 1.006 at 0.1 GHz.** LD3 shorts dout below the band, so the output port
    looks into COUT and a lossless inductor, and mu tends to 1 / abs(S22). Fix: R_SH,
    1.6 kohm from out to vss, which costs 0.3 dB in band and lifts mu to 1.05 there.
44. **mu fell to 0.92-1.007 near 1.4 GHz through the shared supply pin.** L2 and LD3 both
    return to the core's vdd, so the power stage's RF current through the lead and the
    bypass reaches d2 (S12 -31 dB at 1.3 GHz); with an ideal supply mu was 1.69 there.
    Fix: the bypass keeps its 80 pF but puts 8 units straight on vdd and 56 behind RQ,
    lowered from 10 to 3.4 ohm (30 units); mu above 0.9 GHz is now 1.25 or more at every
    corner and crossing, and 1.05 at 0.1 GHz.
45. **At 1.5 units of I_ref a finger the gain change at 2 dBm out was -0.54 dB at
    ss_cold.** Fix: the R3 copy at 1.75 units (MP3 56 fingers, MC3 28), I3 28.7 mA at
    tt and 17.6 mA at ss_cold, -0.44 dB; the power at tt is 65 mW.

The window of Vs4 is then as the table below gives it, from the schematic (an
operating-point deck and the comp bench at each corner). The lower bound is M3's
knee, Vdsat3 + 0.1 V; the upper bound keeps M4 saturated at the swing's bottom,
vdd - 0.45 V - Vdsat4 - 0.1 V; swing is the peak drain excursion at 2 dBm out, and stress
the comp bench's peak Vds or Vgd of any RF device.

=================  =====  =====  =======  =======  =====  =====  ======  ========
corner             vdd V  Vs4 V  Vdsat3   Vdsat4   low    high   swing   stress V
=================  =====  =====  =======  =======  =====  =====  ======  ========
tt                 1.798  0.580  0.164    0.148    0.264  1.100  0.302   1.520
ss_cold            1.619  0.499  0.116    0.104    0.216  0.965  0.288   1.418
ss_hot             1.618  0.501  0.203    0.189    0.303  0.879  0.301   1.418
ff_cold            1.978  0.634  0.118    0.099    0.218  1.329  0.307   1.665
ff_hot             1.977  0.672  0.221    0.200    0.321  1.227  0.302   1.606
ff_hot_lowv        1.617  0.501  0.222    0.202    0.322  0.865  0.308   1.424
ss_lowrc_cold      1.618  0.489  0.142    0.131    0.242  0.937  0.308   1.437
ss_lowrc_hot       1.617  0.412  0.259    0.241    0.359  0.826  0.312   1.517
ff_highrc_cold     1.979  0.621  0.095    0.076    0.195  1.353  0.287   1.738
ff_highrc_hot      1.978  0.650  0.173    0.149    0.273  1.279  0.300   1.629
=================  =====  =====  =======  =======  =====  =====  ======  ========

Vs4 keeps 0.05 V or more above the lower bound at every corner and crossing, the least
at ss_lowrc_hot, and the highest stress (M2's Vds at ff_highrc_cold) stays 0.21 V under
the row. The replica's M4u keeps at least 0.2 V of Vds above its Vdsat (0.32 V against
0.11 V at ff_highrc_cold), so R3 needs no level shift. M2's Vds is 1.07 V or more
everywhere.

9. Release 2 drawn and extracted
================================

Runs: ``make layout`` and ``signoff run signoff/snare_core.toml --only drc,lvs`` after each
change, the three fault patches in scratch copies, and ``signoff sim
signoff/snare_band.toml sp`` on the extraction.

46. **A Tcl procedure named snap broke the kit's MIM generator.** It replaced Magic's own
    ``snap`` command, which the generator calls, and drawing stopped with "wrong # args".
    Fix: the grid helper is named ``on_grid``.
47. **Via1 boxes as large as their metal failed Magic's met2.4 and met2.5** (48 marks in
    the bias block). Fix: the cut is inset 0.03 um inside the metal wherever it fits.
48. **The gate contacts of MG and MGL (L = 0.15 um) were too narrow** for met1.1 and met1.6.
    Fix: a gate contact is at least 0.36 um wide.
49. **LVS found the start-up branch open.** Magic writes no via2 cut on met2 bars 0.26-0.27 um
    tall, so MS1's drain and n-well and MS3's drain were off their nets. Fix: the met2 and
    via2 grow to 0.4 um wherever a bar meets a met3 line.
50. **With the passives 50% larger, two channel risers met,** and no fixed track order avoids
    every such case as the passives move. Fix: risers from the RF chain come down on met2
    and risers from the bias row go up on met4, with the tracks on met3 between them, so
    the tracks can take any order and no ordering generator is needed.
51. **The same trial shorted fb to vss** where fb's met3 pin crossed the vss strap under the
    vdd trunk, and ran the trunk 14.6 um over C_F's top plate. Fix: fb leaves the RF chain
    on met2 like every other RF pin, and the trunk stands right of C_F.
52. **RQ drawn as two separate columns of 15 cut one vddq run off between vdd bars** (LVS: 18
    resistors against 17). Fix: one two-column array with each row's heads joined on met1.
53. **COUT in two columns made the core 0.162 mm^2.** Fix: three columns; the core is
    435.3 x 346.8 um (0.151 mm^2).
54. **M3's gate fed from one end would put about 11 ohm in series with it** along 125 um of
    gate bars, which the capacitance-only extraction does not show. Fix: g3 reaches both
    ends of the row, over a met4 strap.
55. **The extraction cost S11 3.3 dB at the slow corners** (-9.0 dB at ss_cold, -8.75 dB at
    ss_hot, against -12.6 and -12.0 dB on the schematic), while the fast corners held.
    Retuning the off-core inductors alone only traded the slow corners against the fast
    ones (about -11.3 dB at both ends at best): the S11 dip sat near 3.3 GHz at ss_hot and
    4.6 GHz at ff_hot, because the d2 tank's Q let the driver's gain, and with it the
    input's real part, follow the C corner. Fix: R_D halved to 82 ohm, two units in
    parallel, which lowers the tank's Q, with C_F 4.8 pF, LG1 2.09 nH, L2 3.4 nH, LD3
    7.45 nH and LOUT 0.45 nH, chosen by scratch searches on the extracted core: S11
    -12.31 dB worst (ss_hot), S21 16.43 dB least.
56. **The two-unit R_D bank shorted vdd to d2 in LVS.** Placed from the M2 row's right
    edge outward, the second unit's lower head took a via1 onto metal beyond the d2 plate.
    Fix: the bank ends 0.77 um inside the plate's right edge, whatever its unit count.

10. Burst power-down
====================

Runs: ``signoff sim signoff/snare_band.toml bias --schematic`` at tt, ss_cold and ff_hot,
and the wake bench (``benches/wake.sp``) with ``--schematic`` at the five corners, each
time against the release-2 schematic of ``bias_mirror``.

57. **A source follower could not drive the cascode lines at 1.62 V.** Its gate would sit
    one Vgs, with body effect, above the line: about 1.35 V plus 0.7 V for vcas and 1.5 V
    plus 0.7 V for vcas3 at ss_cold, above the supply. Fix: each line has a driver of its
    own that repeats its replica branch at a larger current. vcas comes from a copy of
    5 I_ref into RL = RC / 20 over a four-finger copy of the R1 stack (M2L over M1L), so
    vcas = vgl + 5 I_ref RL equals vcasr; vcas3 from 4.5 I_ref into a three-finger MGL
    over the vcas3r divider in three parallel units. pd cuts each copy at its drain,
    opens the vcas3 divider at its foot and pulls both lines to vss. Since the driver of
    vcas no longer returns a quarter unit into vg1, MP1 grew from three quarters of a
    unit to one.
58. **Cutting long copies kicked vbp at wake.** With the line copies at the units' length
    (2400 and 2160 um of 1.5 um pfet), vbp fell 36 mV at wake and took about 150 ns to
    recover (tt): the copies' gate charge changes as they move from triode to saturation,
    and vbp holds about 100 pF of gate behind the 1/gm of MPB. Every copy then carried
    up to 20% more: vg1 rose 40 mV and vg3 70 mV, the lines overshot by 180 mV and the
    output sagged 1 dB over the next 300 ns, so no settled value existed within the
    window. Fix: the two line copies at L = 0.5 um, with W/L halved, since a 0.5 um pfet
    carries 2.00-2.17 times the current of a 1.5 um one at equal W/L over the five corners
    (19 times less gate area). The kick fell to 6 mV, the drift of vg1 and vg3 across
    power-down to 3.2 mV or less, and vcas and vcas3 moved by 21 and 16 mV at ss_cold and
    under 8 mV elsewhere against the long copies.
59. **The divider switch moved Vs4 by 15 mV.** MNSG (40 um) has about 11 ohm at tt in
    series with RGL's 447 ohm. Fix: RGL's units are 0.16 um shorter than RG's.

60. **A 5 ps time grid made the wake bench too slow for the extracted core.** Forced steps
    of 5 ps over the 180 ns after the tone starts took 33 s on the schematic and more than
    20 minutes a corner on the extraction. Fix: the tone sets the steps (about 20 a period);
    on the schematic at tt the figures moved by 0.06 ns (wake) and 0.1 mV (drift), and the
    run took 4.8 s.

The wake bench on the schematic, pd falling after 3 us of power-down, gives:

=========  =======  =============  ========  ============  ============  ==============
corner     wake     pd current     sleep     vg1 drift     vg3 drift     vcas, vcas3
           (ns)     (mA)           (ns)      (mV)          (mV)          settled (ns)
=========  =======  =============  ========  ============  ============  ==============
tt         19.6     0.88           4.6       1.7           2.5           30.8, 29.8
ss_cold    37.2     0.60           5.4       1.5           2.4           47.5, 52.7
ss_hot     26.5     0.75           7.1       1.8           3.2           41.6, 33.5
ff_cold    15.0     1.02           3.0       1.3           1.7           43.0, 24.0
ff_hot     11.3     1.34           3.9       1.6           2.3           47.2, 17.8
=========  =======  =============  ========  ============  ============  ==============

The standby current misses its 1 mA target at ff_cold and ff_hot (1.34 mA, against the
row's 1.5 mA): besides the 8.25 I_ref of the reference, monitor, vbpc divider and both
replica stacks, the vcas3r divider draws vdd / 4.74 kohm. The lines settle within 10 mV
in 53 ns at ss_cold, past the 30 ns aimed at, while the output is within 1 dB after 37 ns.
