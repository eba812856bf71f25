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
make sim     # the main bench at tt: the whole circuit from zero supply amplifies a 4 GHz burst
make test    # the measurement code's pytest suite, then `signoff run` on each configuration
```

`signoff` is a tool this project needs: it is on the machine's PATH (`signoff help`), and it
is the project's sign-off. It runs the benches at the specification's five corners and a
fixed-seed mismatch run, and holds each figure to the locked rows. Its last line is the
verdict, and **only SIGNOFF PASS is signed off**. Today the run ends SIGNOFF OPEN: every
failing item stands in `signoff/pending` with its reason. Besides signoff the project uses
ngspice 45, Python 3.11 with numpy and scikit-rf (the measurement code `rfmeas`), and pytest;
`.ci/run` installs the Python packages and calls `make test`.

## Results

From `signoff run signoff/snare_band.toml` (the whole run, five corners, 30 fixed-seed
mismatch samples at tt), on the **schematic** with estimated wire loads: no block is drawn
yet, so no figure is from an extracted layout. The "worst" column is the worst corner's
figure and where it is.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| s11: S11, worst over 3.1-4.8 GHz | <= -10 dB | -11.91 dB | -8.90 dB (ff_cold) | missed at ff_cold, ff_hot (pending) |
| s21: S21, least over the band | >= 12 dB | 16.53 dB | 15.09 dB (ss_hot) | met |
| gd: group-delay variation, half of max - min | <= 60 ps | 2.58 ps | 3.73 ps (ss_cold) | met |
| comp: gain at 2 dBm out less S21, 4 GHz | -1 to +1 dB | -0.18 dB | -0.96 dB (ff_hot) | met |
| mu: Edwards-Sinsky, least over 0.1-20 GHz | >= 1 | 1.018 | 1.012 (ff_hot) | met |
| ref_start: I_ref at 90% after the supply crosses 1.62 V | <= 2 us | 0 us | 0 us (all) | met |
| power: supply power, idle, tt | <= 90 mW | 53.8 mW | (tt only) | met |
| main_tt: whole-circuit gain at 4 GHz from zero supply, tt | >= 12 dB | 17.19 dB | (tt only) | met |
| main: the same at every corner | >= 12 dB | 17.19 dB | 15.67 dB (ss_hot) | met |
| ring: output 2-4 ns after the burst over the burst's | <= -40 dB | -99.9 dB | -95.4 dB (ff_cold) | met |
| s21_mc: S21 at 4 GHz, every mismatch sample | >= 12 dB | 16.78 dB least of 30 | | met |
| iref_mc: sigma/mean of I_ref over mismatch | <= 0.05 | 0.0178 | | met |
| model_s21: model S21 less the transistors' | <= 1 dB | | | not built (pending) |
| stress (project's own): peak Vds or Vgd of an RF device at 2 dBm out | <= 1.95 V | 1.44 V | 1.70 V (ff_cold) | met |
| s22 (stretch): S22, worst over the band | <= -10 dB | -7.87 dB | -6.44 dB (ss_cold) | missed, printed only |
| pae (stretch): PAE at OP1dB, 4 GHz, model | >= 4 % | | | not built |

Operating point at each corner (sp bench, schematic): I_ref 64.2 uA at tt (37.0 at
ss_cold, 112.4 at ff_hot); I1 5.88 mA (3.64 to 9.89); I3 23.3 mA (14.1 to 39.5). Supply
power at 2 dBm out from the comp bench: 53.5 mW at tt, 98.0 mW at ff_hot.

## Repository

```
ip/         one block a file, hand-written SPICE: bias_ref, bias_mirror, driver, interstage,
            power_stage (the leaf cells), snare_core, snare_band (the levels above), ind_q10
benches/    plain ngspice decks sp.sp, startup.sp, main.sp; the command bench comp.py;
            benches/blocks/ the bias blocks' own decks
rfmeas/     measurement code: wrdata reader, S-parameters, group delay, mu, DFT, start-up
signoff/    snare_band.toml (kind models), the locked snare_band.limits.toml, pending
tests/      pytest suite of rfmeas and comp.py; cases/ inputs the project writes itself
docs/       design-notes.md (failures met, with cause and fix), review.md (design review table)
```

Not built yet (all in `signoff/pending`): the Verilog-A model and its bench, the compression
sweep, the layout of the core and its analog configuration, the planted faults F1-F3 and
the datasheet.
