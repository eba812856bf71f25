* snare-band bias step bench
* ------------------------------------------------------------------------------
* bias_step.sp: step response of bias_mirror's two feedback loops
* ------------------------------------------------------------------------------
* A loop with little phase margin rings after a 5 uA step; a sound one returns
* without crossing its final value.

.include ip/bias_ref.spice
.include ip/bias_mirror.spice

* ---- supplies and the loads of bias.sp ---------------------------------------
vbias vddb 0 pwl(0 0 10u {vdd} 24u {vdd})
vrf   vddr 0 pwl(0 0 10u {vdd} 24u {vdd})
vmon  monp 0 pwl(0 0 10u {vdd} 24u {vdd})
xref vddb 0 vbp vbn bias_ref
xmir vddb 0 vbp vbn vg1 vg3 vcas monp bias_mirror
cg1  vg1  0 2p
ccas vcas 0 2p
cg3  vg3  0 2p
rg1 vg1 g1 5k
rg3 vg3 g3 5k
xm1 d1 g1 0 0 sky130_fd_pr__nfet_01v8 w=148 l=0.15 nf=74 ad=21.46 as=22.04 pd=169.46 ps=174.04
xm2 d2 vcas d1 0 sky130_fd_pr__nfet_01v8 w=148 l=0.15 nf=74 ad=21.46 as=22.04 pd=169.46 ps=174.04
rd2 vddr d2 121.2
xm3 d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=96 ad=27.84 as=28.42 pd=219.84 ps=224.42
rd3 vddr d3 24.0
* ---- 5 uA steps into vg3 and vg1 ---------------------------------------------
ist3 0 vg3 pwl(0 0 12u 0 12.002u 5u 24u 5u)
ist1 0 vg1 pwl(0 0 16u 0 16.002u 5u 24u 5u)

.control
save v(vg1) v(vg3)
tran 1n 20u 0 2n
* vg3, step at 12 us
meas tran vg3_0 avg v(vg3) from=11.5u to=12u
meas tran vg3_f avg v(vg3) from=14.9u to=15u
meas tran vg3_max max v(vg3) from=12u to=15u
let th3 = vg3_0 + 0.9 * (vg3_f - vg3_0)
meas tran t3 when v(vg3)=th3 rise=1 td=12u
let vg3_final_mv = 1e3 * (vg3_f - vg3_0)
let vg3_over_pct = 100 * (vg3_max - vg3_f) / (vg3_f - vg3_0)
let vg3_t90_ns = (t3 - 12u) * 1e9
* vg1, step at 16 us
meas tran vg1_0 avg v(vg1) from=15.5u to=16u
meas tran vg1_f avg v(vg1) from=18.9u to=19u
meas tran vg1_max max v(vg1) from=16u to=19u
let th1 = vg1_0 + 0.9 * (vg1_f - vg1_0)
meas tran t1 when v(vg1)=th1 rise=1 td=16u
let vg1_final_mv = 1e3 * (vg1_f - vg1_0)
let vg1_over_pct = 100 * (vg1_max - vg1_f) / (vg1_f - vg1_0)
let vg1_t90_ns = (t1 - 16u) * 1e9
print vg3_final_mv vg3_over_pct vg3_t90_ns
print vg1_final_mv vg1_over_pct vg1_t90_ns
.endc
