* snare-band bias block bench
* ------------------------------------------------------------------------------
* bias.sp: bias_ref and bias_mirror loaded by the RF devices
* ------------------------------------------------------------------------------
* Every figure comes from one transient from zero supply, since a failed
* operating point can leave the beta multiplier at zero.

.include ip/bias_ref.spice
.include ip/bias_mirror.spice

* ---- supplies, one ramp ------------------------------------------------------
* the bias blocks' own source, so that their current is measured apart
.param tramp=10u
vbias vddb 0 pwl(0 0 {tramp} {vdd} 20u {vdd})
vrf   vddr 0 pwl(0 0 {tramp} {vdd} 20u {vdd})
vmon  monp 0 pwl(0 0 {tramp} {vdd} 20u {vdd})

* ---- bias blocks and loads ---------------------------------------------------
xref vddb 0 vbp vbn bias_ref
xmir vddb 0 vbp vbn vg1 vg3 vcas vcas3 monp 0 bias_mirror

* the core's bypass capacitors on the bias lines
cg1  vg1  0 2p
ccas vcas 0 2p
cg3  vg3  0 2p
cc3  vcas3 0 2p
* gate feed resistors inside the driver and the interstage
rg1 vg1 g1 5k
rg3 vg3 g3 5k
* M1 + M2 (driver), M3 + M4 (power stage); drains at vdd through 1 ohm, the
* inductors' DC resistance and a current sense in one
xm1 d1 g1 0 0 sky130_fd_pr__nfet_01v8 w=148 l=0.15 nf=74 ad=21.46 as=22.04 pd=169.46 ps=174.04
xm2 d2 vcas d1 0 sky130_fd_pr__nfet_01v8 w=148 l=0.15 nf=74 ad=21.46 as=22.04 pd=169.46 ps=174.04
rd2 vddr d2 1
xm3 c3 g3 0 0 sky130_fd_pr__nfet_01v8 w=512 l=0.15 nf=256 ad=74.24 as=74.82 pd=586.24 ps=590.82
xm4 d3 vcas3 c3 0 sky130_fd_pr__nfet_01v8 w=512 l=0.15 nf=256 ad=74.24 as=74.82 pd=586.24 ps=590.82
rd3 vddr d3 1

.control
save v(vddb) v(vddr) v(vg1) v(vg3) v(vcas) v(vcas3) v(d1) v(d2) v(c3) v(d3) i(vbias) i(vmon)
save @m.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xref.xmna.msky130_fd_pr__nfet_01v8[id] @m.xref.xms3.msky130_fd_pr__nfet_01v8[id]
tran 10n 20u 0 20n
let iref = -i(vmon)
let ibias = -i(vbias)
let i1 = v(vddr) - v(d2)
let i3 = v(vddr) - v(d3)
let vds2 = v(d2) - v(d1)
let ia = @m.xref.xmna.msky130_fd_pr__nfet_01v8[id]
let ims3 = @m.xref.xms3.msky130_fd_pr__nfet_01v8[id]
let vdsat1 = @m.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat2 = @m.xm2.msky130_fd_pr__nfet_01v8[vdsat]
* ---- means over 18-20 us -----------------------------------------------------
meas tran iref_a   avg iref   from=18u to=20u
meas tran ia_a     avg ia     from=18u to=20u
meas tran i1_a     avg i1     from=18u to=20u
meas tran i3_a     avg i3     from=18u to=20u
meas tran ibias_a  avg ibias  from=18u to=20u
meas tran ims3_a   avg ims3   from=18u to=20u
meas tran vg1_v    avg v(vg1)  from=18u to=20u
meas tran vg3_v    avg v(vg3)  from=18u to=20u
meas tran vcas_v   avg v(vcas) from=18u to=20u
meas tran vds1_v   avg v(d1)   from=18u to=20u
meas tran vdsat1_v avg vdsat1  from=18u to=20u
meas tran vds2_a   avg vds2    from=18u to=20u
meas tran vdsat2_a avg vdsat2  from=18u to=20u
meas tran vcas3_v  avg v(vcas3) from=18u to=20u
meas tran vs4_v    avg v(c3)   from=18u to=20u
* ---- figures -----------------------------------------------------------------
let iref_ua = iref_a * 1e6
let iref_core_ua = ia_a * 1e6
let i1_ma = i1_a * 1e3
let i3_ma = i3_a * 1e3
let r1 = i1_a / iref_a
let r3 = i3_a / iref_a
let r1_err_pct = 100 * (r1 / 92.5 - 1)
let r3_err_pct = 100 * (r3 / 448 - 1)
let m1_margin_v = vds1_v - vdsat1_v
let m2_margin_v = vds2_a - vdsat2_a
let ibias_ma = ibias_a * 1e3
let imon_ua = iref_ua
let leak_pct = 100 * abs(ims3_a) / iref_a
* start-up: a dead reference gets the whole hold
let t_cross_us = 10 * 1.62 / v(vddb)[length(v(vddb)) - 1]
let thr = 0.9 * iref_a
let t90 = 20e-6
meas tran t90 when iref=thr rise=last
let settle_us = t90 * 1e6 - t_cross_us
if settle_us < 0
  let settle_us = 0
end
if iref_a < 15e-6
  let settle_us = 20 - t_cross_us
end
print iref_ua iref_core_ua i1_ma i3_ma r1 r3 r1_err_pct r3_err_pct
print vg1_v vg3_v vcas_v vcas3_v vs4_v vds1_v vdsat1_v m1_margin_v m2_margin_v
print ibias_ma imon_ua leak_pct t_cross_us settle_us
.endc
