Bandgap loop stability
* ----------------------------------------------------------------------------
* bg_loop.sp  Bandgap loop gain and phase margin
* ----------------------------------------------------------------------------

.include ../circuits/bandgap.spice
.include ../circuits/ctat_bias.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Ven   en    0     {vdd}
Vsum  sd    0     {vdd-0.3}
Vcmp  cd    0     {vdd-0.6}

* ----------------------------------------------------------------------------
* Loop broken at the amplifier output
* ----------------------------------------------------------------------------
* The amplifier and core are the two leaf cells of the bandgap, so the loop
* is measured on exactly the parts that make it up. The amplifier
* output reaches the core's VBP (vbpin) through a large L, and the test
* signal enters the core through a large C. The core's three mirror devices
* are copied on the amplifier side, with their drains held at the core's own
* drain voltages, so the amplifier sees its whole load. The core keeps the
* amplifier's input capacitance on VA and VB.

Xamp  vdd   0     en    vb    va    vbp        bandgap_amp
Xcore vdd   0     en    vbpin va    vb    vth  bandgap_core

Lb    vbp   vbpin 1e9
Cb    vbpin inj   1e3
Vinj  inj   0     dc 0 ac 1

Era   ra    0     va    0     1
Erb   rb    0     vb    0     1
Erg   rg    0     xcore.vbg 0 1
Xrepa ra    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8            w=1 l=8 m=39  mult=39  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrepb rb    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8            w=1 l=8 m=39  mult=39  ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrepg rg    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8            w=1 l=8 m=39  mult=39  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Load on VBP and VBPC
* ----------------------------------------------------------------------------
* The summer's gates stand in as 129 units on each line with drains near
* VDDA - 0.3 V, and 40 units on VBP for the comparator bias devices.

Xctat vdd   0     en    vbp   vbpc       ctat_bias
Xcurv vdd   0     en    vbp   vbpc  vth vth curvature
Xsump sd    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8            w=1 l=8 m=129 mult=129 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsumc sd    vbpc  vdd   vdd   sky130_fd_pr__pfet_01v8            w=1 l=8 m=129 mult=129 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcmp  cd    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8            w=1 l=8 m=40  mult=40  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(va) v(vb) v(vbp) v(vbpin)
op
let vos_mv = (v(vb) - v(va))*1000
echo "vos_mv = $&vos_mv"
ac dec 40 1 100meg
let loop  = -v(vbp)/v(vbpin)
let gain  = mag(loop)
let phase = 180/pi*cph(loop)
let dc_db = db(gain[0])
echo "dc_gain_db = $&dc_db"
meas ac ugb_hz when gain=1 fall=1
meas ac phase_ugb find phase at=ugb_hz
let pm_deg  = 180 + phase_ugb
let ugb_khz = ugb_hz/1000
meas ac f180_hz when phase=-180 fall=1
meas ac gain_f180 find gain at=f180_hz
let gm_db = -db(gain_f180)
echo "pm_deg = $&pm_deg"
echo "ugb_khz = $&ugb_khz"
echo "gm_db = $&gm_db"
.endc
.end
