* comp bench deck template (benches/comp.py fills the @NAME@ fields; not run by itself).
* snare_band at 4 GHz from a 50 ohm source into a 50 ohm load: an operating point and
* one .ac point for small-signal S21, or one transient at a given drive.
* Files, in this order: signoff's header (the kit's models at the corner, .temp,
* .param vdd, the seed), signoff's netlist of the listed leaf cells, then the levels
* of the project above them (ind_q10, snare_core, snare_band), whole paths.
.include "@HEADER@"
.include "@NETLIST@"
@LEVELS@

* drive: peak EMF of the source in V (Pavail = amp^2 / (8 x 50 ohm))
.param amp=@AMP@

vdd vdd 0 {vdd}
* ammeter: iref_mon is tied to vdd through it, so I_ref = i(vmon), positive
vmon vdd mon 0
xdut vdd 0 p1 p2 mon snare_band
* EMF of the 50 ohm source: 1 V for .ac, a 4 GHz sine of peak amp for .tran
vs src 0 dc 0 ac 1 sin(0 {amp} 4e9)
rs src p1 50
rl p2 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@CONTROL@
.endc
.end
