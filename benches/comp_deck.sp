* snare-band comp bench
* ------------------------------------------------------------------------------
* comp_deck.sp: deck template of the comp bench
* ------------------------------------------------------------------------------
* the @NAME@ fields are filled by comp.py

.include "@HEADER@"
.include "@NETLIST@"
@LEVELS@
.include "@LEAD@"

* peak EMF in V, Pavail = amp^2 / (8 x 50 ohm)
.param amp=@AMP@

* supply through the stated lead
vdd supply 0 {vdd}
xlead supply vdd supply_lead
* iref_mon tied to vdd through an ammeter
vmon vdd mon 0
* pd held low, driven through 200 ohm as a logic pad drives it
vpd  pdsrc 0 0
rpd  pdsrc pd 200
xdut vdd 0 p1 p2 mon pd snare_band
* 50 ohm source, 1 V for .ac, a 4 GHz sine for .tran
vs src 0 dc 0 ac 1 sin(0 {amp} 4e9)
rs src p1 50
rl p2 0 50

* gear, as in the main bench: trapezoidal rings the monitor's ammeter branch
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@CONTROL@
.endc
.end
