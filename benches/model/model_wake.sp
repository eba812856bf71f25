* ------------------------------------------------------------------------------
* model_wake.sp: the Verilog-A model through pd's fall under a tone
* ------------------------------------------------------------------------------

.control
pre_osdi @OSDI@
.endc

.model pa snare_band

* ---- tone from 50 ohm into 50 ohm ----------------------------------------------
vs   src 0 dc 0 sin(0 @EMF@ @F0@)
rs   src in 50
n1   in out vdd 0 pd pa @CARD@
rl   out 0 50
vdd  vdd 0 @VDD@

* ---- pd through 200 ohm, high at the operating point ---------------------------
vpad pad 0 pwl(0 @VDD@ @FALL@ @VDD@ @FALL_END@ 0)
rpad pad pd 200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran @STEP@ @STOP@ 0 @STEP@
wrdata model_wake.dat v(out) v(pd) i(vdd)
.endc
.end
