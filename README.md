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
make model       # build/model/snare_band.osdi from model/snare_band.va (OpenVAF)
make test        # the pytest suite, then the layout, the model and `signoff run` on each configuration
make sweep       # results/compression_sweep.csv: OP1dB and PAE on the model, 3.1-4.8 GHz, five corners
make touchstone  # build/touchstone/snare_band_<corner>.s2p, the extracted two-port a corner
make datasheet   # the datasheet's plots in doc/img and its tables in doc/tables.rst
make png         # doc/img/layout.png from the GDS ($PYTHON_EXE with the klayout module)
```

`signoff` is a tool this project needs: it is on the machine's PATH (`signoff help`), and it
is the project's sign-off. It builds nothing, so `make test` builds the GDS and the OSDI file
from source first. signoff then checks the drawn core (DRC, LVS, extraction), runs the
benches on the extracted core at the specification's five corners and a fixed-seed mismatch
run, runs the model bench, tries the planted faults, and holds each figure to the locked
rows. Its last line is the verdict, and **only SIGNOFF PASS is signed off**. Every item
that is not met or not built stands in `signoff/pending` with its reason, and CI prints
that list. Besides signoff the project uses ngspice 45, Magic (with the kit's device
generators), OpenVAF, Python 3.11 with numpy and scikit-rf (the measurement code `rfmeas`),
and pytest; `.ci/run` installs the Python packages and calls `make test`.

`make touchstone` runs the sp bench on the extracted core, with the five inductors and the
supply lead, at the five corners, and writes each corner's two-port as a Touchstone file in
`build/touchstone/` (0.1-20 GHz, reference 50 ohm, not committed). The file's comment lines
name the corner and the simulation command, and
`skrf.Network("build/touchstone/snare_band_tt.s2p")` loads it. A run without figures stops
the target and leaves no set behind.

`make datasheet` runs `make touchstone` and the startup bench at each corner, then
`doc/plots.py` draws the S-parameters, group delay, mu, the start-up of I_ref and, from
`results/compression_sweep.csv`, OP1dB and PAE, and `doc/tables.py` writes the tables of
the last `make test` run into `doc/tables.rst`. The plots need matplotlib, which the tests
and CI do not use: run `pip install matplotlib==3.11.2` first.

## The model

`model/snare_band.va` is the IP's behavioural model: an input port fitted to the input
impedance at 4 GHz, two-pole gain, Rapp AM-AM on the output current, an output port, and
supply current Iq + k |i_out|. Its parameters are instance parameters. The model bench
(`benches/model.py`) fits them at each corner to block runs of the leaf schematics, with
the estimated wire loads of `model/wire_loads.spice`, and compares the model's S21 at
4 GHz with the whole extracted chain, which the fit never sees. To use the model in
ngspice, load the OSDI file (`pre_osdi build/model/snare_band.osdi`) and take a corner's
parameters from `model_parameters.txt` in that corner's run of the model bench, or from
the table in the datasheet.

## Logic checks

snare-band has no logic: no digital block acts during any run, and the IP has no register
or control pin. The specification's logic checks (a self-checking bench around a logic
model, the reset test in Icarus Verilog and the stock OpenROAD flow with its slack) have
nothing to run on, so they do not apply. signoff reports its logic, Liberty and timing
checks as not applicable for the same reason (`models.no_liberty` in the locked limits).

## Datasheet and results

`doc/datasheet.rst` is the IP's datasheet: ports, application conditions (the supply lead
and the five off-core inductors with their DC resistance ranges), the operating point, every
row at each corner with the netlist it comes from, mismatch, start-up, stability, the model
and its fit, compression and PAE across the band, and the layout. Its tables come from the
sign-off run (`doc/tables.rst`, generated). In short, in that run (`make test`) every
binding row is met on the extracted core at the five corners, the model's S21 at 4 GHz
agrees with the extracted transistors' within 0.69 dB, and both stretch rows are met: S22
-11.28 dB worst (ss_cold, extracted) and PAE at OP1dB 9.8% at tt (model). Three corner
crossings beyond the sign-off corners miss rows in a scratch run on the extracted core and
are listed in `signoff/pending`.

The planted faults are caught at all five corners: F1 (the start-up device's drain on vbn,
in the schematic and the layout) by ref_start and main, F2 (the R3 replica's feed resistor
as two units in series, in both) by i3_ratio and by op1db on the model, and F3 (a mirror
unit's drain strapped to the other output, in the layout alone) by LVS.

## Layout

`layout/snare_core.tcl` draws snare_core flat from the kit's device generators. The core is
440.8 x 318.5 um (0.140 mm^2), with zero DRC errors and an LVS match
(`signoff run signoff/snare_core.toml`).

![snare_core layout](doc/img/layout.png)

## Repository

```
ip/         one block a file, hand-written SPICE: bias_ref, bias_mirror, driver, interstage,
            power_stage (the leaf cells), snare_core, snare_band (the levels above), ind_q10
layout/     snare_core.tcl (the top script), parts/ (bias, RF chain, bypass), png.py
model/      snare_band.va (the Verilog-A model), wire_loads.spice (the block decks' wire loads)
benches/    plain ngspice decks sp.sp, startup.sp, main.sp; the command benches comp.py,
            loop.py and model.py with their deck templates (model/ holds the model's);
            supply_lead.spice; blocks/ the bias's own decks
rfmeas/     measurement code: wrdata reader, S-parameters, group delay, mu, DFT, start-up,
            the model's fit, Touchstone writer
signoff/    snare_band.toml (kind models), snare_core.toml (kind analog), the locked
            snare_band.limits.toml, pending
results/    compression_sweep.csv (make sweep)
tests/      pytest suite; cases/ inputs the project writes itself; faults/ planted faults
doc/        datasheet.rst with tables.rst and tables.py, design_notes.rst (failures met, with
            cause and fix), design_review.rst (review table), plots.py, img/ (the plots and
            the layout picture)
```
