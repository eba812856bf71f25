* snare-band bias headroom bench
* ------------------------------------------------------------------------------
* bias_headroom.sp: how far below vdd the reference holds
* ------------------------------------------------------------------------------
* The supply falls to 1.0 V over 40 us, slow against the bias's time constants
* (under 0.2 us), so each point is quasi-static.

.include ip/bias_ref.spice
.include ip/bias_mirror.spice

* ---- supplies and the loads of bias.sp ---------------------------------------
vbias vddb 0 pwl(0 0 10u {vdd} 12u {vdd} 52u 1.0)
vrf   vddr 0 pwl(0 0 10u {vdd} 12u {vdd} 52u 1.0)
vmon  monp 0 pwl(0 0 10u {vdd} 12u {vdd} 52u 1.0)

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

.control
save v(vddb) i(vmon)
tran 10n 52u 0 20n
let iref = -i(vmon)
* supplies where I_ref falls 2% and 5%, and its fall at vdd - 0.2 V
meas tran i0 avg iref from=11u to=12u
let vtop = vecmax(v(vddb))
let vm02 = vtop - 0.2
meas tran i_at_m02 find iref when v(vddb)=vm02 fall=1 td=12u
let th2 = 0.98 * i0
let th5 = 0.95 * i0
meas tran vmin2_v find v(vddb) when iref=th2 fall=1 td=12u
meas tran vmin5_v find v(vddb) when iref=th5 fall=1 td=12u
let iref_ua = i0 * 1e6
let left2_v = vtop - vmin2_v
let iref_drop_pct = 100 * (1 - i_at_m02 / i0)
print iref_ua vmin2_v vmin5_v left2_v iref_drop_pct
.endc
