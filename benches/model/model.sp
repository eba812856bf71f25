* ------------------------------------------------------------------------------
* model.sp: the Verilog-A model driven from 50 ohm into 50 ohm
* ------------------------------------------------------------------------------

.control
pre_osdi @OSDI@
.endc

.model pa snare_band

* ---- one copy a drive level: EMF, 50 ohm source, model, 50 ohm load --------------
@COPIES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 69 3.1e9 4.8e9
wrdata @NAME@_ac.dat v(in0) v(out0)

tran @STEP@ @STOP@ 0 @STEP@
wrdata @NAME@_tran.dat @VECTORS@
.endc
.end
