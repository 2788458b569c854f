Bandgap start-up
* ----------------------------------------------------------------------------
* bg_start.sp  Bandgap settling after supply ramp and enable
* ----------------------------------------------------------------------------

.include ../circuits/bandgap.spice
.include ../circuits/ctat_bias.spice

* ----------------------------------------------------------------------------
* Supply ramp, EN tied to VDDA
* ----------------------------------------------------------------------------
* Both cases start from the zero-current state and share one transient, the
* ramp at 0 us and the enable edge at 25 us, so that neither disturbs the
* time steps of the other while it settles. Each bandgap carries its own
* ctat_bias and the stand-in loads of the summer (129 units on VBP and VBPC)
* and comparators (40 units on VBP). Four units on each line drive 1 Mohm,
* so that I_PTAT and I_CTAT are read as node voltages.

Vramp vr    0     pwl(0 0 10u {vdd})
Rramp vr    vddr  10
Xbgr  vddr  0     vddr  vbpr  vthr       bandgap
Xctr  vddr  0     vddr  vbpr  vbpcr      ctat_bias
Xcvr  vddr  0     vddr  vbpr  vbpcr vthr vthr curvature
Esdr  sdr   0     vddr  0     0.83
Ecdr  cdr   0     vddr  0     0.67
Xspr  sdr   vbpr  vddr  vddr  sky130_fd_pr__pfet_01v8            w=1 l=8 m=129 mult=129 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xscr  sdr   vbpcr vddr  vddr  sky130_fd_pr__pfet_01v8            w=1 l=8 m=129 mult=129 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcpr  cdr   vbpr  vddr  vddr  sky130_fd_pr__pfet_01v8            w=1 l=8 m=40  mult=40  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xipr  ipr   vbpr  vddr  vddr  sky130_fd_pr__pfet_01v8            w=1 l=8 m=4   mult=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
Ripr  ipr   0     1meg
Xicr  icr   vbpcr vddr  vddr  sky130_fd_pr__pfet_01v8            w=1 l=8 m=4   mult=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
Ricr  icr   0     1meg

* ----------------------------------------------------------------------------
* Enable with the supply settled
* ----------------------------------------------------------------------------

Vdde  vdde  0     {vdd}
Vene  ve    0     pwl(0 0 25u 0 25.01u {vdd})
Rene  ve    ene   1k
Xbge  vdde  0     ene   vbpe  vthe       bandgap
Xcte  vdde  0     ene   vbpe  vbpce      ctat_bias
Xcve  vdde  0     ene   vbpe  vbpce vthe vthe curvature
Vsde  sde   0     {vdd-0.3}
Vcde  cde   0     {vdd-0.6}
Xspe  sde   vbpe  vdde  vdde  sky130_fd_pr__pfet_01v8            w=1 l=8 m=129 mult=129 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsce  sde   vbpce vdde  vdde  sky130_fd_pr__pfet_01v8            w=1 l=8 m=129 mult=129 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcpe  cde   vbpe  vdde  vdde  sky130_fd_pr__pfet_01v8            w=1 l=8 m=40  mult=40  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xipe  ipe   vbpe  vdde  vdde  sky130_fd_pr__pfet_01v8            w=1 l=8 m=4   mult=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
Ripe  ipe   0     1meg
Xice  ice   vbpce vdde  vdde  sky130_fd_pr__pfet_01v8            w=1 l=8 m=4   mult=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
Rice  ice   0     1meg

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The settled value of each case is the one at the end of its own 25 us, and
* the settling time is the last time point outside 1% of it, counted from
* the start of the ramp or the enable edge.

.control
set num_threads=1
save v(vthr) v(vthe) v(ipr) v(icr) v(ipe) v(ice)
tran 10n 50u 0 20n

let band  = 0.01
let first = time lt 25u
let then  = time ge 25u
meas tran vth_ramp   find v(vthr)  at=25u
meas tran vth_enable find v(vthe)  at=50u
meas tran probe_ptat_ramp   find v(ipr)  at=25u
meas tran probe_ctat_ramp    find v(icr)  at=25u
meas tran probe_ptat_enable  find v(ipe)  at=50u
meas tran probe_ctat_enable  find v(ice)  at=50u
meas tran vth_45us   find v(vthe)  at=45u

let outside = first*(abs(v(vthr) - vth_ramp) gt (band*vth_ramp))
let ramp_settle_us = vecmax(outside*time)*1e6
let outside = then*(abs(v(vthe) - vth_enable) gt (band*vth_enable))
let enable_settle_us = vecmax(outside*time)*1e6 - 25
let settle_us = max(ramp_settle_us, enable_settle_us)

let outside = first*(abs(v(ipr) - probe_ptat_ramp) gt (band*probe_ptat_ramp))
let ramp_iptat_settle_us = vecmax(outside*time)*1e6
let outside = first*(abs(v(icr) - probe_ctat_ramp) gt (band*probe_ctat_ramp))
let ramp_ictat_settle_us = vecmax(outside*time)*1e6
let outside = then*(abs(v(ipe) - probe_ptat_enable) gt (band*probe_ptat_enable))
let enable_iptat_settle_us = vecmax(outside*time)*1e6 - 25
let outside = then*(abs(v(ice) - probe_ctat_enable) gt (band*probe_ctat_enable))
let enable_ictat_settle_us = vecmax(outside*time)*1e6 - 25
let tail_drift_pct = 100*(vth_enable - vth_45us)/vth_enable

echo "ramp_settle_us = $&ramp_settle_us"
echo "enable_settle_us = $&enable_settle_us"
echo "settle_us = $&settle_us"
echo "ramp_iptat_settle_us = $&ramp_iptat_settle_us"
echo "ramp_ictat_settle_us = $&ramp_ictat_settle_us"
echo "enable_iptat_settle_us = $&enable_iptat_settle_us"
echo "enable_ictat_settle_us = $&enable_ictat_settle_us"
echo "tail_drift_pct = $&tail_drift_pct"
.endc
.end
