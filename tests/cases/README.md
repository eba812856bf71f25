<!-- ----------------------------------------------------------------------------
README.md: test inputs of the rfmeas and bench tests
----------------------------------------------------------------------------- -->

# Test cases

Every file here was written by the snare-band project for its test suite (rfmeas and
the command benches); none is taken from elsewhere (those would go in `tests/fixtures/`).

The `.sp` decks are plain ngspice decks that the tests run with `ngspice -b` in a
temporary folder; each one's header comment says what it is and what it must give.

The `.dat` files are hand-written ngspice `wrdata` files for the cases that no deck
can make. A `wrdata` file has no comment syntax, so they are described here. All
share the sp bench's layout (`frequency v(p1) v(p1) v(p2) v(p2)`, the port voltages
complex, each line ending in a newline as ngspice writes it).

| file | what it is | expected |
|---|---|---|
| `good_small.dat` | three valid rows, the reference for the others | reads: 3 points, v(p1) and v(p2) complex |
| `bad_cut_row.dat` | the last row lost its last two columns (a file cut at a line end) | MeasError: truncated |
| `bad_cut_number.dat` | the last line cut in the middle of its last number, no final newline | MeasError: truncated |
| `bad_garbled.dat` | a number with stray characters (`2.1#0@000e-03`) in the second row | MeasError: garbled |
| `bad_nan.dat` | `nan` in place of a number | MeasError: not a number |
| `bad_scale.dat` | the frequency goes back (rows 2 and 3 swapped) | MeasError: scale does not rise |
| `bad_header_only.dat` | the header and no row | MeasError: header without numbers |
| `bad_empty.dat` | an empty file (zero bytes) | MeasError: empty |

## The wake bench's stand-in (`wake_clean.sp`)

`tests/test_wake.py` runs this deck once: the wake bench's supply ramp, pd timing (behind
200 ohm) and 4 GHz tone, with behavioural sources in place of the IP, so that every
figure has a closed form (its header gives them). The other wake cases are this trace
edited in memory by the test (an output that never settles or is dead, a supply current
that never falls, a pd with no edge or one out of place, a trace cut short), or written
back to a file by it (a missing column, a cut line, a garbled number).

## The comp bench's stand-in (`comp_standin/`)

`tests/test_comp.py` runs `benches/comp.py` end to end on a small class-A amplifier of
kit devices with the IP's port list, its power stage cascoded like the IP's (`cells.spice`,
`extracted_core.spice` and `ip/{ind_q10,snare_core,snare_band}.spice`). It is a stand-in
for testing the bench's search, refusals, node names and the vdsat devices, found by path
in the schematic and by their nets in the flat core, not the IP; each file's header says so.

## The loop bench's flat core (`loop_flat_core.spice`)

`tests/test_loop.py` cuts the two replica stacks, R1 and R3, in this small hand-written
netlist in the form of signoff's extraction of the drawn core (devices renumbered, one MOS
finger a line, drain and source either way round, inner nets renamed `xmir_NET`): only the
gates of the units under the stacks may move to the probe's net, and the RF devices' fingers
beside them stay whole. `tests/test_comp.py` finds M3's and M4's fingers in it too.

## A sign-off run's values (`crossings/`)

`tests/test_results.py` writes the crossings table and the README's table of results from
`values.csv`, a hand-written `spec/values.csv` in the columns that signoff writes (row,
where, value, unit, netlist), judged against `config.toml`, which includes `limits.toml`
and adds one crossing corner and a row. The lines hold a met and a missed figure, a row
run at tt alone, mismatch samples, a stretch row, a line with no value and a corner with
no line at all.
