# snare-band

snare-band is a wideband class-A power-amplifier IP for the low band of impulse-radio UWB
transmitters, 3.1 to 4.8 GHz, on SKY130 (nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1),
from a 1.62-1.98 V supply over -40 to 85 C, driven from 50 ohm into 50 ohm. It is a
two-stage amplifier: a cascode common-source driver whose RF/CF shunt feedback enters
*ahead of* the gate inductor LG1, with an L2/L3 peaking divider at the cascode drain; an RC
interstage; and a common-source power stage with a shunt-peaking load and a series LC
output match. Both stages draw their bias from a beta-multiplier constant-gm reference on
the same res_high_po as the gain- and match-setting resistors, copied by cascoded mirrors
into replicas held at their RF devices' drain voltages, so that gm x R, and with it gain and
input resistance, holds over process and temperature without trim. The five inductors are
lumped models of Q = 10 at 4 GHz outside the core.

```
                                 vdd                          vdd
                                  |                            |
                                 L2*                          R_D3    +----------+    +-------------+
                                 d2r                         doutr    | bias_ref |--->| bias_mirror |--> vg1 vcas vg3
                                  |                           LD3*    | + start  |    | cascoded    |--> iref_mon
                                 R_D                           |      +----------+    +-------------+
                                  |                            |
rfin -CIN- fb -LG1*- g1 -[M1+M2]- d2 -L3*- d3 -CINT- g3 -[M3]- dout -COUT- out -LOUT*- rfout
           |                               |
           +--------- CF -- R_F -----------+     feedback enters ahead of LG1
   * external lumped inductor, Q = 10 at 4 GHz; everything else is inside snare_core
```

## Quick start

```
make sim         # the main bench at tt: the whole circuit from zero supply amplifies a 4 GHz burst
make layout      # build/gds/snare_core.gds from layout/snare_core.tcl (batch Magic)
make test        # the pytest suite, then the layout and `signoff run` on each configuration
make png         # doc/img/layout.png from the GDS ($PYTHON_EXE with the klayout module)
make touchstone  # build/touchstone/snare_band_<corner>.s2p, the extracted two-port a corner
make datasheet   # the datasheet's plots in doc/img (needs matplotlib)
```

`make touchstone` runs the sp bench on the extracted core, with the five inductors and the
supply lead, at the five corners, and writes each corner's two-port as a Touchstone file
in `build/touchstone/` (0.1-20 GHz, reference 50 ohm). The file's comment lines name the
corner and the simulation command, and `skrf.Network("build/touchstone/snare_band_tt.s2p")`
loads it. A run without figures stops the target and leaves no set behind. `make datasheet`
runs it and the startup bench at each corner, then `doc/plots.py` draws the S-parameters,
group delay, mu, the start-up of I_ref and, from `results/compression_sweep.csv`, OP1dB and
PAE into `doc/img/`, five corners a plot. The plots need matplotlib, which the tests and CI
do not use: run `pip install matplotlib==3.11.2` first.

`signoff` is a tool this project needs: it is on the machine's PATH (`signoff help`), and it
is the project's sign-off. It builds nothing: `make test` builds the GDS from source first.
signoff then checks the drawn core (DRC, LVS, extraction), runs the benches on the extracted
core at the specification's five corners and a fixed-seed mismatch run, and holds each
figure to the locked rows. Its last line is the verdict, and **only SIGNOFF PASS is signed
off**. Today `signoff/snare_core.toml` ends SIGNOFF PASS and `signoff/snare_band.toml`
SIGNOFF OPEN: every failing item stands in `signoff/pending` with its reason. Besides
signoff the project uses ngspice 45, Magic (with the kit's device generators), Python 3.11
with numpy and scikit-rf (the measurement code `rfmeas`), and pytest; `.ci/run` installs
the Python packages and calls `make test`.

## Application conditions

The core is specified with these parts around it; every bench that powers the whole IP
(sp, comp, startup, main, loop) uses them.

| item | value |
|---|---|
| supply | 1.62-1.98 V, fed through a lead of 1 nH with 0.05 ohm in series and 251 ohm across the inductance (Q = 10 at 4 GHz) |
| iref_mon | tied to vdd; it sinks a 1:1 copy of I_ref, which is in the supply power |
| RF ports | 50 ohm source at rfin, 50 ohm load at rfout |
| inductors | five off-core parts of Q = 10 at 4 GHz, as in the table below |

Each inductor is modelled by `ip/ind_q10.spice`: its DC resistance in series and the rest
of its 4 GHz loss across the inductance. The table gives the nominal DC resistance and the
range over which every sp and comp row was checked on the extracted core (five corners,
every inductor at 0.01 ohm together and at the top of its range together). LD3 carries I3,
so its DC resistance adds to R_D3's drop; the R3 replica copies the nominal 0.3 ohm.

| inductor | nodes | L | DC resistance, nominal | range checked |
|---|---|---|---|---|
| LG1 | fb - g1 | 1.69 nH | 0.1 ohm | 0.01-0.3 ohm |
| L2 | vdd - d2r | 2.26 nH | 0.2 ohm | 0.01-0.5 ohm |
| L3 | d2 - d3 | 0.13 nH | 0.05 ohm | 0.01-0.1 ohm |
| LD3 | doutr - dout | 7 nH | 0.3 ohm | 0.01-1.0 ohm |
| LOUT | out - rfout | 0.23 nH | 0.05 ohm | 0.01-0.1 ohm |

## Results

The figures below come from `make test` (`signoff run signoff/snare_band.toml`, the whole
run: five corners, 30 fixed-seed mismatch samples at tt), on the **extracted** core: the
drawn snare_core, extracted by Magic with its capacitance, with the five inductors and the
supply lead put back. The worst column gives the worst corner's figure and its name.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| s11: S11, worst over 3.1-4.8 GHz | <= -10 dB | -15.49 dB | -11.78 dB (ss_hot) | met |
| s21: S21, least over the band | >= 12 dB | 17.14 dB | 15.23 dB (ss_hot) | met |
| gd: group-delay variation, half of max - min | <= 60 ps | 6.10 ps | 7.50 ps (ss_hot) | met |
| comp: gain at 2 dBm out less S21, 4 GHz | -1 to +1 dB | -0.17 dB | -0.64 dB (ss_cold) | met |
| mu: Edwards-Sinsky, least over 0.1-20 GHz | >= 1 | 1.012 | 1.008 (ff_cold) | met |
| ref_start: I_ref at 90% after the supply crosses 1.62 V | <= 2 us | 0 us | 0 us (all) | met |
| power: supply power, idle, tt | <= 90 mW | 62.3 mW | (tt only) | met |
| main_tt: whole-circuit gain at 4 GHz from zero supply, tt | >= 12 dB | 17.16 dB | (tt only) | met |
| main: the same at every corner | >= 12 dB | 17.16 dB | 15.26 dB (ss_hot) | met |
| ring: output 2-4 ns after the burst over the burst's | <= -40 dB | -95.0 dB | -92.3 dB (ss_cold) | met |
| bias_loop: least phase margin of the bias loops | >= 45 deg | 98.7 deg | 98.1 deg (ss_cold) | met |
| s21_mc: S21 at 4 GHz, every mismatch sample | >= 12 dB | 16.97 dB least of 30 | | met |
| iref_mc: sigma/mean of I_ref over mismatch | <= 0.05 | 0.0149 | | met |
| model_s21: model S21 less the transistors' | <= 1 dB | | | not built (pending) |
| stress (project's own): peak Vds or Vgd at 2 dBm out | <= 1.95 V | 1.56 V | 1.83 V (ff_cold) | met |
| i1_ratio (project's own): I1/I_ref over its design ratio | 0.9-1.1 | 0.990 | 0.984 (ff_hot) | met |
| i3_ratio (project's own): I3/I_ref over its design ratio | 0.9-1.1 | 1.012 | 1.025 (ss_cold) | met |
| core_s11 (snare_core.toml): S11 of the core alone | <= -10 dB | -15.49 dB | -11.78 dB (ss_hot) | met |
| s22 (stretch): S22, worst over the band | <= -10 dB | -8.16 dB | -7.27 dB (ss_cold) | missed, printed only |
| pae (stretch): PAE at OP1dB, 4 GHz, model | >= 4 % | | | not built |

Operating point (sp bench, extracted): I_ref 64.2 uA at tt (37.0 at ss_cold, 112.4 at
ff_hot); I1 5.88 mA (3.39 to 10.23); I3 28.0 mA (16.4 to 48.7). Supply power at 2 dBm out
(comp bench): 61.4 mW at tt, 118.3 mW at ff_hot. Peak supply impedance at the core's vdd
pin with the lead: 7.9-9.4 ohm. mu above 1 GHz is at least 1.257 (ff_cold, 7.3 GHz).

The planted faults are caught at all five corners: F1 (the start-up device's drain on vbn,
in the schematic and the layout) by ref_start and main, F2 (the R3 replica's feed resistor
as two units in series, in both) by i3_ratio, and F3 (a mirror unit's drain strapped to the
other output, in the layout alone) by LVS. The corner crossings beyond the locked corners,
run once on the schematic, are in doc/design_notes.rst, section 4; three of them miss rows
and stand in `signoff/pending`.

## Layout

`layout/snare_core.tcl` draws snare_core flat from the kit's device generators: the RF
chain along the top edge (its inductor pads facing out), the bias block and the bias-line
bypass below it, and the 80 pF supply bypass with its damping resistors along the bottom
edge. The core is 440.8 x 318.5 um (0.140 mm^2), with zero DRC errors in the kit's KLayout
deck and Magic's rules and an LVS match (`signoff run signoff/snare_core.toml`). The
reference pair is a 3 x 3 common-centroid array with MNA at the centre, MPA and MPB are
interdigitated, the mirror's PMOS units and the R3 ladder are interleaved with dummies at
the row ends, and the supply paths are sized for the average-current limits at ff_hot.

![snare_core layout](doc/img/layout.png)

## Repository

```
ip/         one block a file, hand-written SPICE: bias_ref, bias_mirror, driver, interstage,
            power_stage (the leaf cells), snare_core, snare_band (the levels above), ind_q10
layout/     snare_core.tcl (the top script), parts/ (bias, RF chain, bypass), png.py
benches/    plain ngspice decks sp.sp, startup.sp, main.sp; the command benches comp.py and
            loop.py with their deck templates; supply_lead.spice; blocks/ the bias's own decks
rfmeas/     measurement code: wrdata reader, S-parameters, group delay, mu, DFT, start-up
signoff/    snare_band.toml (kind models), snare_core.toml (kind analog), the locked
            snare_band.limits.toml, pending
tests/      pytest suite; cases/ inputs the project writes itself; faults/ planted faults
doc/        design_notes.rst (failures met, with cause and fix), design_review.rst (review
            table), plots.py (the datasheet's plots), img/ (the layout picture, drawn by
            `make png`, and the plots, drawn by `make datasheet`)
```

Not built yet (all in `signoff/pending`): the Verilog-A model and its bench, the compression
sweep and the datasheet.
