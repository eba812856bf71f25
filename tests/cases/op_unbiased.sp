* snare-band rfmeas test case
* ------------------------------------------------------------------------------
* op_unbiased.sp: operating point with the reference left at zero
* ------------------------------------------------------------------------------
* Expected: rfmeas sp refuses the run, naming all three currents.

iref 0 a dc 10n
vmref a 0 dc 0
i1 0 b dc 0
vm1 b 0 dc 0
i3 0 c dc 0
vm3 c 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let iref_ua = i(vmref) * 1e6
let i1_ma = i(vm1) * 1e3
let i3_ma = i(vm3) * 1e3
let r1_design = 92.5
let r3_design = 396
wrdata sp_op.dat iref_ua i1_ma i3_ma r1_design r3_design
.endc
.end
