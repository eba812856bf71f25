* snare-band bias supply bench
* ------------------------------------------------------------------------------
* bias_supply.sp: copy ratios at 1.62, 1.80 and 1.98 V
* ------------------------------------------------------------------------------

.include ip/bias_ref.spice
.include ip/bias_mirror.spice

* ---- supplies and the loads of bias.sp ---------------------------------------
.param tramp=10u
vbias vddb 0 pwl(0 0 {tramp} {vdd} 20u {vdd})
vrf   vddr 0 pwl(0 0 {tramp} {vdd} 20u {vdd})
vmon  monp 0 pwl(0 0 {tramp} {vdd} 20u {vdd})

xref vddb 0 vbp vbn bias_ref
xmir vddb 0 vbp vbn vg1 vg3 vcas monp bias_mirror

* the core's bypass capacitors on the bias lines
cg1  vg1  0 2p
ccas vcas 0 2p
cg3  vg3  0 2p
* gate feed resistors inside the driver and the interstage
rg1 vg1 g1 5k
rg3 vg3 g3 5k
* M1 + M2 (driver), M3 (power stage)
xm1 d1 g1 0 0 sky130_fd_pr__nfet_01v8 w=148 l=0.15 nf=74 ad=21.46 as=22.04 pd=169.46 ps=174.04
xm2 d2 vcas d1 0 sky130_fd_pr__nfet_01v8 w=148 l=0.15 nf=74 ad=21.46 as=22.04 pd=169.46 ps=174.04
rd2 vddr d2 121.2
xm3 d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=96 ad=27.84 as=28.42 pd=219.84 ps=224.42
rd3 vddr d3 24.0

.control
* each supply a whole ramp from zero
foreach vs 1.62 1.80 1.98
  alterparam vdd = $vs
  reset
  save v(vddb) v(d1) v(d2) v(d3) i(vmon)
  save @m.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  tran 10n 20u 0 20n
  let iref = -i(vmon)
  let i1 = (v(vddb) - v(d2)) / 121.2
  let i3 = (v(vddb) - v(d3)) / 24.0
  let vds2 = v(d2) - v(d1)
  let vdsat1 = @m.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let vdsat2 = @m.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  meas tran iref_a avg iref from=18u to=20u
  meas tran i1_a avg i1 from=18u to=20u
  meas tran i3_a avg i3 from=18u to=20u
  meas tran vds1_a avg v(d1) from=18u to=20u
  meas tran vdsat1_a avg vdsat1 from=18u to=20u
  meas tran vds2_a avg vds2 from=18u to=20u
  meas tran vdsat2_a avg vdsat2 from=18u to=20u
  set tag = `echo $vs | tr -d .`
  let iref_ua_{$tag} = iref_a * 1e6
  let r1_{$tag} = i1_a / iref_a
  let r3_{$tag} = i3_a / iref_a
  let r1_err_pct_{$tag} = 100 * (i1_a / iref_a / 92.5 - 1)
  let r3_err_pct_{$tag} = 100 * (i3_a / iref_a / 432 - 1)
  let m1_margin_v_{$tag} = vds1_a - vdsat1_a
  let m2_margin_v_{$tag} = vds2_a - vdsat2_a
  print iref_ua_{$tag} r1_{$tag} r3_{$tag} r1_err_pct_{$tag} r3_err_pct_{$tag} m1_margin_v_{$tag} m2_margin_v_{$tag}
end
.endc
