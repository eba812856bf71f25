==============================================
snare-band: 3.1-4.8 GHz UWB power amplifier IP
==============================================

1. Description
==============

snare-band is a two-stage class-A power amplifier for the low band of impulse-radio UWB
transmitters, 3.1 to 4.8 GHz, on SKY130. It is built from nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1 and runs from a 1.62 to 1.98 V supply over -40 to 85 C,
driven from 50 ohm into 50 ohm.

The driver is a cascode common-source stage (M1, M2). Its R_F/C_F shunt feedback is taken
from the cascode output and enters ahead of the gate inductor LG1, so that the input sees
the gate branch in parallel with the feedback's Miller impedance. M2's drain current flows
through the off-core inductor L2, which with R_D and the drain's capacitance forms a
low-Q tank near the band centre, and L3 peaks the driver's output. An RC interstage (CINT,
with a bias feed) couples the driver to a cascode power stage, M3 under the common-gate
M4. Its drain current flows through the off-core LD3, R_LD across LD3 gives the drain the
real part of the output match, and COUT with LOUT forms a series output match. R_SH from
the output to vss keeps the output lossy below the band.

No drain current flows through a resistor whose product with gm sets a figure. The
source voltage of M4, Vs4, is set by a bias that rises with the supply, so that M3 keeps
its headroom at 1.62 V and M4 its stress limit at 1.98 V (section 6). Both stages take
their bias from a beta-multiplier constant-gm reference on the same res_high_po as the
gain- and match-setting resistors. Cascoded mirrors copy the reference into stacked
replicas (unit M1 under unit M2, unit M3 under unit M4) held at the RF devices' drain
voltages, so the gm R products, and with them gain and input resistance, hold over process
and temperature without trim.

The drawn core, snare_core, holds everything but the five inductors, which are off-core
parts of Q = 10 at 4 GHz.

.. image:: img/layout.png
   :width: 60%

2. Ports
========

The IP (subcircuit ``snare_band`` in ``ip/snare_band.spice``) has the following ports.

============  =========  ========================================================
port          direction  function
============  =========  ========================================================
vdd           supply     1.62-1.98 V, through the stated supply lead
vss           ground     the one ground of the core, substrate included; joined to
                         the RF ground of both ports, with no lead between them
                         (section 3)
rfin          input      RF input, 50 ohm, DC blocked inside (CIN)
rfout         output     RF output into 50 ohm, DC blocked inside (COUT)
iref_mon      output     sinks a 1:1 copy of the reference current; tie it to vdd
pd            input      power-down, vdd-level CMOS, high = down (section 10)
============  =========  ========================================================

The core ``snare_core`` brings out, besides these, the inductor pads listed in section 3.
L2 and LD3 return to vdd pins drawn beside their pads, so that their RF current closes
through the core's supply bypass.

3. Application conditions
=========================

Every figure in this datasheet is taken with the parts below around the core. The supply
reaches vdd through a lead of 1 nH with 0.05 ohm in series and 251 ohm across the
inductance (Q = 10 at 4 GHz). vss and the return of both 50 ohm ports are joined at one
node, with no inductance between them. A ground lead is not covered, and the input match
and mu depend on it strongly. iref_mon is tied to vdd, so the reference copy is part of
the supply power.

The five inductors are modelled by ``ip/ind_q10.spice``: the DC resistance in series and
the rest of the 4 GHz loss across the inductance. The table gives each inductor's value,
its nominal DC resistance and the range of DC resistance that it may have. L2 and LD3
carry the drain currents, so their DC resistance drops I1 and I3 (at most 10 mA and 51 mA)
by a few tens of millivolts and moves no bias.

========  ===========  =======  ========================  =============
inductor  core pads    L        DC resistance, nominal    range checked
========  ===========  =======  ========================  =============
LG1       fb, g1       2.09 nH  0.1 ohm                   0.01-0.3 ohm
L2        vdd, d2      3.4 nH   0.2 ohm                   0.01-0.5 ohm
L3        d2, d3       0.10 nH  0.05 ohm                  0.01-0.1 ohm
LD3       vdd, dout    7.45 nH  0.3 ohm                   0.01-1.0 ohm
LOUT      out, rfout   0.45 nH  0.05 ohm                  0.01-0.1 ohm
========  ===========  =======  ========================  =============

The range was checked by running the sp and comp benches on the extracted core at the
five corners (``signoff sim signoff/snare_band.toml sp comp``, on a copy of the project
whose ``ip/snare_band.spice`` held the changed values), once with all five inductors at
0.01 ohm and once with all at the top of their range. Every row stayed met: S11 -12.31 and
-12.32 dB worst, the gain change at 2 dBm out -0.52 and -0.53 dB worst (ss_cold), stress
1.67 and 1.66 V.

4. Conditions of the figures
============================

The five corners pair the process with temperature and supply. Slow pairs with high
resistance and capacitance, fast with low.

=========  =======  =========  ===========  ======
corner     MOS      R and C    temperature  supply
=========  =======  =========  ===========  ======
tt         typical  typical    27 C         1.80 V
ss_cold    slow     high       -40 C        1.62 V
ss_hot     slow     high       85 C         1.62 V
ff_cold    fast     low        -40 C        1.98 V
ff_hot     fast     low        85 C         1.98 V
=========  =======  =========  ===========  ======

Unless a table says otherwise, each figure comes from the sign-off run ``signoff run
signoff/snare_band.toml`` (``make test``) on the **extracted** core: snare_core drawn by
``layout/snare_core.tcl``, extracted by Magic with its capacitance, with the five
inductors and the supply lead put back. The model's figures come from the same run's
model bench, whose fit uses the leaf schematics (section 11). The tables are generated by
``doc/tables.py`` from that run (``doc/tables.rst``).

5. Operating point
==================

The bias currents follow the constant-gm law, which holds gm and lets the currents move
with mobility and temperature. The table gives the operating point and the supply power
at each corner, with the cascode's source voltage Vs4, the saturation voltages of M3 and
M4 and the Vds of M2, read by the comp bench from one finger of each device in the
extraction.

.. include:: tables.rst
   :start-after: .. operating point
   :end-before: .. power-down

Note that the supply power limit of 90 mW applies at the typical corner. At ff_hot the
idle current rises to about 64 mA: the constant-gm law sets the currents as 1/(mu R^2),
and there the resistors sit at their low corner while the heat lowers the mobility.

6. The cascode power stage and the Vs4 window
=============================================

M3 and M4 have 256 fingers of 2/0.15 um each and carry 1.75 I_ref a finger, 28.8 mA at
tt and 16.5 mA at ss_cold (section 5), near M1's current density, where Vgs and gm still follow the
constant-gm bias at the hot, slow, low-R crossing. The R3 replica is one finger of each,
M4u under vcas3r over M3u, fed by a 1.75-unit copy of I_ref, with vg3 at its top.

Vs4 must lie above M3's knee (Vdsat3 + 0.1 V) and below the point where M4 leaves
saturation at the bottom of the drain swing (vdd - 0.45 V - Vdsat4 - 0.1 V), and must be
high enough at 1.98 V that M4's peak Vds stays inside the stress row. The cascode gate
vcas3 is therefore the Vgs of a unit diode over a node held at 0.28 vdd + 1.5 I_ref (RV //
RG), and Vs4 rises with the supply: 0.41-0.50 V at 1.62 V and 0.62-0.67 V at 1.98 V on the
schematic. The replica's own cascode gate vcas3r comes from an equal branch of its own,
apart from the RF line vcas3.

The table gives the window at the five corners and the five crossings, from the
schematic (design notes, entry 45; the extracted operating point is in section 5). Swing
is the drain's peak excursion at 2 dBm out.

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

Above 2 dBm out the stress grows. As information, gated by no row, the peak Vds of M2 and
M4 at the output 1-dB compression point of the extracted core is given below
(``make p1db``, ``results/p1db.csv``).

=======  ===========  ===========  ==========  ==========
corner   OP1dB (dBm)  model (dBm)  M2 peak V   M4 peak V
=======  ===========  ===========  ==========  ==========
tt       7.59         6.87         1.52        1.79
ss_cold  3.65         3.48         1.44        1.47
ss_hot   6.19         6.07         1.33        1.61
ff_cold  7.85         6.10         1.72        1.94
ff_hot   11.21        10.42        1.54        2.22
=======  ===========  ===========  ==========  ==========

The transistors' OP1dB at 4 GHz lies 0.1-1.8 dB above the model's (the model column is
the op1db row of section 7). At ff_hot M4's peak Vds at OP1dB reaches 2.22 V, past the
1.95 V of the stress row, and at ff_cold 1.94 V, so at the fast corners an output well
above 2 dBm lies outside the device's model range.

7. Electrical characteristics
=============================

The following table holds every row of the sign-off at each corner, with its limit, the
netlist that the figure comes from and its status. Rows marked stretch are printed and
gate nothing. The project's own rows are stress (peak Vds or Vgd of any RF device at
2 dBm out), i1_ratio and i3_ratio (bias copy ratios over their design values) and op1db
(the model's output 1-dB compression point). core_s11 comes from
``signoff run signoff/snare_core.toml``, the drawn core's own configuration.

.. include:: tables.rst
   :start-after: .. rows
   :end-before: .. mismatch

The figures are defined as follows. S11, S22 and S21 are worst cases over 3.1-4.8 GHz
(sp bench, 25 MHz grid). gd is half of the S21 group delay's spread over the band. comp
is the gain at the drive that gives 2 dBm output at 4 GHz, less small-signal S21, from
one 20 ns transient. mu is the least Edwards-Sinsky factor over 0.1-20 GHz. main is the
whole-circuit gain at 4 GHz from a transient started at zero supply, and ring the output
2-4 ns after a 5 ns burst over the burst's own.

S22, a stretch row, misses -10 dB at the slow corners and at tt. R_LD at 105 ohm gives the
drain less real part than S22 needs there, and a smaller R_LD takes the drain current
that the compression row needs at ss_cold (design notes, entry 42).

The S-parameters at the five corners are shown below (``build/touchstone/*.s2p``,
written by ``make touchstone``).

.. image:: img/sparams.png

The group delay of S21 over the band is shown below.

.. image:: img/group_delay.png

8. Mismatch
===========

A fixed-seed mismatch run of 30 samples at tt covers S21 at 4 GHz and the reference
current. The table gives the worst sample and the spread.

.. include:: tables.rst
   :start-after: .. mismatch
   :end-before: .. operating point

9. Start-up and stability
=========================

The reference starts from a static start-up branch. With the supply ramped from zero in
10 us, I_ref reaches 90% of its final value before the supply crosses 1.62 V at every
corner (ref_start 0 us). The plot shows I_ref during the ramp.

.. image:: img/startup.png

The RF chain is unconditionally stable: mu stays above 1 from 0.1 to 20 GHz at every
corner. The lowest values, 1.054-1.076, lie at 0.1 GHz, where LD3 shorts the drain and
R_SH alone keeps the output lossy; above 0.9 GHz mu is 1.37 or more. The output 2-4 ns
after a burst lies at least 62 dB under the burst's own. The bias has two feedback loops,
the R1 and R3 stacked replicas, each cut at its unit's gate in the extracted core at its
operating point (loop bench, Middlebrook's double injection). Their least phase margin is
102.8 degrees (ss_cold).

.. image:: img/mu.png

10. Burst power-down
====================

An impulse-radio transmitter keeps its PA on only for its bursts, so snare-band has a
power-down pin, ``pd``, a vdd-level CMOS input that is high for power-down. A two-inverter
buffer in bias_mirror makes both polarities. In power-down NMOS switches hold the two
cascode lines, vcas and vcas3, at vss, so that M2 and M4 cut the drain currents of both
stages, and the line drivers' copies and the vcas3 divider are cut. Everything else stays
biased: the reference and its start-up, iref_mon, the R1 and R3 replica stacks, and vg1
and vg3 with the gate networks behind them (CIN, LG1 and the 5.2 kohm feeds, about 45 ns).
Because these large networks stay charged, the wake-up is the recharge of the two 4 pF
cascode lines alone. The replicas take their cascode gates from nodes of their own
(vcasr, vcas3r), which power-down does not touch, so vg1 and vg3 hold their values.

Each line has a driver that repeats its replica branch at a larger current: vcas comes
from 5 I_ref through RL = RC / 20 into a four-finger copy of the R1 stack, and vcas3 from
4.5 I_ref into a three-finger diode over the vcas3r divider in three parallel units. At
wake the full copy current charges the line, and the static levels equal those of the
replica branches. The pin's levels and load are given in the following table.

=======================  ====================================================
item                     value
=======================  ====================================================
logic levels             vdd-level CMOS; high = power-down, low = active
input load               2.2 fF of gate (one inverter, 2 um pfet, 1 um nfet)
drive assumed            200 ohm source, 100 ps edges
state at power-up        power-down while pd is high; pd must not float
=======================  ====================================================

The wake bench (``benches/wake.sp``) starts from zero supply with pd high, holds
power-down for 3 us, and drops pd with a 4 GHz tone at -20 dBm available already on the
input; 120 ns later pd rises again. wake is the time from pd's fall (50%) to the output
within 1 dB of its settled amplitude and staying there, sleep the time from pd's rise to
the supply current under 10% of its active value, and the standby current is the mean
supply current over the 100 ns before pd falls, iref_mon included. The rows wake_ns
(at most 100 ns) and pd_current_ma (at most 1.5 mA) hold at every corner. The following
table gives the timing and the drift of vg1 and vg3 across power-down at each corner.

.. include:: tables.rst
   :start-after: .. power-down
   :end-before: .. model figures

The wake at the five corners is shown below: pd, the output's envelope and the supply
current.

.. image:: img/wake.png

For long idle spans the supply can be removed instead. The reference then starts by
itself when the supply returns, and the ref_start row bounds the wake from zero supply:
I_ref reaches 90% of its final value within 2 us of the supply crossing 1.62 V
(section 9).

11. Behavioural model
=====================

``model/snare_band.va`` (OpenVAF, continuous-time) has the ports rfin, rfout, vdd, vss
and pd and these equations, each parameter an instance parameter:

- input port: rin, lin and cin in series to vss, fitted to the input impedance at 4 GHz;
- gain: an output current gm v(rfin) / ((1 + s/2 pi fp1)(1 + s/2 pi fp2)), one pole
  a stage;
- compression: Rapp's AM-AM, i / (1 + abs(i/isat)^(2p))^(1/(2p)), on the output current;
- output port: rout in series with lout to vss, with cout across, fitted to the output
  impedance at 4 GHz;
- power-down: a state s between 0 (down) and 1 (active) follows a tanh of v(pd) against
  half the supply through one pole, tau_wake with pd low and tau_sleep with pd high, and
  scales the output current;
- supply current: iq_pd + s (iq - iq_pd) + k abs(i_out).

The model bench (``benches/model.py``) fits these at each corner from block runs of the
leaf schematics with the estimated wire loads of ``model/wire_loads.spice``. The driver
block is loaded by the interstage and the power stage and gives the input impedance, the
driver's gain from 0.1 to 20 GHz and its output at twelve input levels. The power stage
block gives its gain and output impedance, and its output when driven at d3 with the
driver's waveform (three harmonics) at each level. Each pole is fitted to its stage's
gain from 3.1 GHz through the first 6 dB of its roll-off, and a fit that leaves a
parameter at a bound of its search fails. The cascade of the two stages gives the AM-AM
that Rapp's curve is fitted to. The whole extracted chain, which the fit never sees,
gives the S21 that the model is held to. The schematic chain (the same leaves and wire
loads) is run beside it, so that the extraction's share of the difference can be seen.
A block run of the bias loaded by both stages, from zero supply through pd's fall and
rise without RF, gives the standby current iq_pd and the two time constants. The stages
wake after a dead time, while the cascode lines charge to threshold, and then rise
steeply, so one pole through the 63% point would double the wake at ss_cold. tau_wake is
therefore set so that the model's output reaches 1 dB of its settled value when the block
run's stage currents do, and tau_sleep from the time their sum falls under 10%. The bench
prints the model's wake (wake_model_ns) beside the block run's (wake_block_ns), which
agree by this construction. The extracted chain's wake is the wake bench's (section 10).

The table gives the fitted parameters at each corner (SI units).

.. include:: tables.rst
   :start-after: .. model parameters
   :end-before: .. end

The model's figures at 4 GHz are given below. s21_err_db is at most 0.69 dB (ss_cold,
limit 1 dB).

.. include:: tables.rst
   :start-after: .. model figures
   :end-before: .. model parameters

12. Compression and efficiency
==============================

At 4 GHz and 2 dBm output the extracted transistors lie within 0.53 dB of small-signal
gain at every corner (comp row, ss_cold worst). The model gives the output 1-dB
compression point and the PAE there (section 11): OP1dB is at least 3.48 dBm (ss_cold),
and PAE at OP1dB is 6.4% at tt (the stretch row asks 4%).

``make sweep`` runs the model from 3.1 to 4.8 GHz every 100 MHz at each corner, each
corner's fit taken from its own block runs, and records the result in
``results/compression_sweep.csv``, misses included. The plot shows it.

.. image:: img/compression.png

Over the band the model's OP1dB moves by 0.26 dB or less at any corner, since its AM-AM
is memoryless and only its gain shape and ports depend on frequency. Its least is
3.37 dBm (ss_cold, 4.8 GHz), and no point misses the op1db row's 2 dBm. PAE at OP1dB lies
between 4.8% (ss_cold and ff_cold) and 8.4% (ff_hot) over the band.

13. Corner crossings
====================

``make crossings`` runs every row at the five corners above and at the five crossings
that the ranges allow, on the extracted core, and writes ``results/crossings.csv``. Its
last run was made on release 2 before the power-down parts (the pd buffer and the vcas
and vcas3 line drivers with their switches) were added, and the crossings have not been
run since.

=================  =======  =========  ===========  ======
crossing           MOS      R and C    temperature  supply
=================  =======  =========  ===========  ======
ff_hot_lowv        fast     low        85 C         1.62 V
ss_lowrc_cold      slow     low        -40 C        1.62 V
ss_lowrc_hot       slow     low        85 C         1.62 V
ff_highrc_cold     fast     high       -40 C        1.98 V
ff_highrc_hot      fast     high       85 C         1.98 V
=================  =======  =========  ===========  ======

In that run every binding row and every row of the project's own is met at all five
crossings, and only the stretch row S22 misses (at both fast, high-R crossings). The table
gives, at the crossings where release 1 missed rows, that run's figures beside release
1's (both extracted, release 1's from its design notes; a blank was not recorded).

==============  ==========  ==========  ===========  ===========  =========  =========
crossing        S21 (dB)    release 1   comp (dB)    release 1    stress V   release 1
==============  ==========  ==========  ===========  ===========  =========  =========
ss_lowrc_hot    13.18       10.03       -0.57        -4.14        1.53       1.99
ff_hot_lowv     16.35       12.79       -0.15        -2.54        1.43
ff_highrc_cold  17.89                   -0.27                     1.74       2.03
==============  ==========  ==========  ===========  ===========  =========  =========

In that run main is 14.31 dB at ss_lowrc_hot (9.76 dB in release 1), and the lowest S21
of the ten corners, 13.18 dB, lies at that crossing, where the hot, slow devices' gm
falls short of the constant-gm law while the low resistors lower the gm R products.

14. Area and layout
===================

snare_core measures 435.3 x 357.3 um (0.156 mm^2). It has zero DRC errors in the kit's
KLayout deck and Magic's rules and matches its schematic in LVS
(``signoff run signoff/snare_core.toml``). The RF chain runs along the top edge with the
inductor pads facing out and a vdd pin beside the L2 and LD3 pads, M4 is stacked on M3
with a short, wide c3 plate between them, and the replica units sit beside their RF rows.
The bias block and the bias-line bypass sit below the RF chain, and the 80 pF supply
bypass with its 3.4 ohm damping resistors lies along the bottom edge. The reference pair
is a 3 x 3 common-centroid array with MNA at the centre, MPA and MPB are interdigitated,
and the mirror's PMOS copies share one array whose rows are ordered so that every copy's
centroid lies at its centre. The power-down parts (the pd buffer, the two line drivers
with their switches and the vcas3 driver's divider) fill the right half of the bias band,
and pd enters on met3 at the left edge. The supply paths are sized for the kit's
average-current limits at 61 mA.

The abstract view ``build/lef/snare_core.lef`` is written from the GDS by ``make lef``
(Magic's ``lef write -hide``) and checked by the same run: its size, each pin on its own
net's metal, and all other metal under obstructions. Note that its vdd pin holds the
supply row's shape alone; the vdd pins beside the L2 and LD3 pads are covered as
obstructions and must be joined to vdd on the board side as the application conditions
state.

15. Limitations
===============

The following items are open and listed in ``signoff/pending``.

- The stretch row S22 misses -10 dB at tt, at the slow corners and at both fast, high-R
  crossings, -7.97 dB at worst (ss_hot), because R_LD stays at 105 ohm for the
  compression row (section 7).

- The crossings run of section 13 predates the power-down parts. No row, the wake and
  the standby current included, has been run at the five corner crossings since.

The following limits are stated but not listed, since no row misses.

- The standby current reaches 1.34 mA at ff_hot and 1.02 mA at ff_cold, inside the row's
  1.5 mA but past the 1 mA design target, mostly the vcas3r divider's vdd / 4.74 kohm.
- F4 is caught by wake_ns at every corner. Its standby current passes the row at ff_hot
  alone, because the vcas3 line's driver is cut in power-down and the mis-driven line
  floats there.

- The gain change at 2 dBm out reaches -0.52 dB at ss_cold, inside the row's 1 dB but
  0.02 dB past the design target of 0.5 dB.
- The model's two poles are fitted to the roll-off above the band, so its S21 falls over
  the band while the transistors' rises with the peaking. At tt the model gives 18.76,
  18.18 and 17.58 dB at 3.1, 4.0 and 4.8 GHz, and the extracted chain 16.96, 18.08 and
  18.79 dB (``results/compression_sweep.csv``, ``make touchstone``). The model holds at
  4 GHz, where model_s21 judges it, and its compression sweep over the band inherits
  this gain error.
- The model's compression does not depend on frequency.
