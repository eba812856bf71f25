* ------------------------------------------------------------------------------
* chains.sp: whole-chain S21 at 4 GHz, extracted and schematic
* ------------------------------------------------------------------------------

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/ip/ind_q10.spice"
.include "@ROOT@/ip/snare_band.spice"
.include "@ROOT@/model/wire_loads.spice"
.include "@ROOT@/benches/supply_lead.spice"
@SCHEMATIC@

* ---- extracted core ------------------------------------------------------------
vdde  supe 0 {vdd}
xlde  supe vdde supply_lead
vmone vdde mone 0
* pd held low through 200 ohm, as a logic pad drives it
vpde  pdse 0 0
rpde  pdse pde 200
xext  vdde 0 pe1 pe2 mone pde snare_band
ve    se 0 dc 0 ac 1
rse   se pe1 50
rle   pe2 0 50

* ---- schematic core with the estimated wire loads ------------------------------
vdds  sups 0 {vdd}
xlds  sups vdds supply_lead
vmons vdds mons 0
vpds  pdss 0 0
rpds  pdss pds 200
xsch  vdds 0 ps1 ps2 mons pds snare_band_schematic
vs    ss 0 dc 0 ac 1
rss   ss ps1 50
rls   ps2 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let iref_ext = i(vmone)
let i1_ext = i(l.xext.xl2.l1)
let i3_ext = i(l.xext.xld3.l1)
let iref_sch = i(vmons)
let i1_sch = i(l.xsch.xl2.l1)
let i3_sch = i(l.xsch.xld3.l1)
wrdata chains_op.dat iref_ext i1_ext i3_ext iref_sch i1_sch i3_sch

ac lin 3 3.9e9 4.1e9
wrdata chains_ac.dat v(pe2) v(ps2)
.endc
.end
