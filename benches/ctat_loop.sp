CTAT bias loop stability
* ----------------------------------------------------------------------------
* ctat_loop.sp  CTAT loop gain and phase margin
* ----------------------------------------------------------------------------

.include ../circuits/bandgap.spice
.include ../circuits/ctat_bias.spice

* ----------------------------------------------------------------------------
* Supplies and bandgap
* ----------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Ven   en    0     {vdd}
Vsum  sd    0     {vdd-0.3}
Vcmp  cd    0     {vdd-0.6}

Xbg   vdd   0     en    vbp   vth        bandgap
Xcurv vdd   0     en    vbp   vbpc  vth vth curvature

* ----------------------------------------------------------------------------
* Loop broken at the OTA input
* ----------------------------------------------------------------------------
* The OTA and core are the two leaf cells of ctat_bias, so the loop is
* measured on exactly the parts that make it up. Node X feeds the OTA through a
* large L, and the test signal enters through a large C. A copy of the OTA's
* input device, with its source and drain held at the OTA's own voltages,
* keeps the input capacitance on node X.

Xota  vdd   0     en    vbp   inp   veb   vbpc  ctat_ota
Xcore vdd   0     vbp   vbpc  veb   x          ctat_core

Lx    x     inp   1e9
Cx    inp   inj   1e3
Vinj  inj   0     dc 0 ac 1

Ed    rd    0     xota.d1 0 1
Es    rs    0     xota.s1 0 1
Xrep  rd    x     rs    0     sky130_fd_pr__nfet_01v8_lvt        w=8 l=2                ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Load on VBP and VBPC
* ----------------------------------------------------------------------------
* The summer's gates stand in as 129 units on each line with drains near
* VDDA - 0.3 V, and 40 units on VBP for the comparator bias devices.

Xsump sd    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8            w=1 l=8 m=129 mult=129 ad=0.29 as=0.29 pd=2.58  ps=2.58
Xsumc sd    vbpc  vdd   vdd   sky130_fd_pr__pfet_01v8            w=1 l=8 m=129 mult=129 ad=0.29 as=0.29 pd=2.58  ps=2.58
Xcmp  cd    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8            w=1 l=8 m=40  mult=40  ad=0.29 as=0.29 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(inp) v(x) v(veb)
op
let vos_mv = (v(x) - v(veb))*1000
echo "vos_mv = $&vos_mv"
ac dec 40 1 1g
let loop  = -v(x)/v(inp)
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
