* snare-band loop bench
* ------------------------------------------------------------------------------
* loop_deck.sp: deck template of the loop bench
* ------------------------------------------------------------------------------
* the @NAME@ fields are filled by loop.py

* models at the corner, listed cells, levels above them
.include "@HEADER@"
.include "@NETLIST@"
@LEVELS@
.include "@LEAD@"

* supply through the stated lead
vdd supply 0 {vdd}
xlead supply vdd supply_lead

* iref_mon tied to vdd through an ammeter
vmon vdd mon 0
* pd held low, driven through 200 ohm as a logic pad drives it
vpd  pdsrc 0 0
rpd  pdsrc pd 200
xdut vdd 0 p1 p2 mon pd snare_band

* RF ports, 50 ohm each
rs p1 0 50
rl p2 0 50

* current into the mirror's outputs, 0 but for the comparison
@INJECT@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@CONTROL@
.endc
.end
