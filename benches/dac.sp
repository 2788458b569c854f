DENRO summed current over the trim codes
* ----------------------------------------------------------------------------
* dac.sp  Summed current over the 64 trim codes
* ----------------------------------------------------------------------------
* DC sweep of the code with ISUM1 held at the ramp's mid voltage, on the
* real bandgap, ctat_bias and current_summer. relax_core is left out. It
* reaches VBP and VTH only through MOS gates, and the kit's MOS models carry
* no gate current (igcmod = igbmod = 0), so at DC it loads neither line.
* With it in, each of the 64 points took twice the CPU time for the same
* figures.

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------

VSUP  vdda  0     {vdd}
VEN   en    0     {vdd}
VPH1  ph1   0     {vdd}
VPH2  ph2   0     0
VCODE code  0     0

* code to trim pins
BT0   t0    0     v = {vdd}*(floor(v(code)+0.5)     - 2*floor(floor(v(code)+0.5)/2))
BT1   t1    0     v = {vdd}*(floor((v(code)+0.5)/2)  - 2*floor(floor((v(code)+0.5)/2)/2))
BT2   t2    0     v = {vdd}*(floor((v(code)+0.5)/4)  - 2*floor(floor((v(code)+0.5)/4)/2))
BT3   t3    0     v = {vdd}*(floor((v(code)+0.5)/8)  - 2*floor(floor((v(code)+0.5)/8)/2))
BT4   t4    0     v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor(floor((v(code)+0.5)/16)/2))
BT5   t5    0     v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor(floor((v(code)+0.5)/32)/2))

* ramp nodes held at the mid-ramp voltage
VIS1  isum1 0     0.4
VIS2  isum2 0     0.4

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

XBG   vdda 0 en vbp vth  bandgap
XCT   vdda 0 en vbp vbpc ctat_bias
XSUM  vdda 0 en vbp vbpc t0 t1 t2 t3 t4 t5 ph1 ph2 isum1 isum2 current_summer

* In the HSPICE compatibility mode that sign-off sets, ngspice finds every
* point of a DC sweep from scratch, and each fell back to gmin stepping
* (38 CPU s at tt). Starting the loop nodes near their tt values and taking
* two gmin steps instead of the dynamic stepping cut that to 4 s at tt and
* 26 s at ss_cold, to the same figures.
.options gminsteps=2
.nodeset v(vbp)=0.750 v(vbpc)=0.757 v(xbg.va)=0.701 v(xbg.vb)=0.701
+        v(xbg.xamp.v1)=0.722 v(xbg.xamp.d1)=0.725
+        v(xct.x)=0.684 v(xct.veb)=0.682 v(xct.xota.d1)=0.681

.control
set num_threads=1
dc vcode 0 63 1
let isum  = vis1#branch
let steps = 100*(isum[1,63] - isum[0,62])/isum[0,62]
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let range_ratio  = isum[63]/isum[0]
let isum0_ua     = 1e6*isum[0]
let isum32_ua    = 1e6*isum[32]
let isum63_ua    = 1e6*isum[63]
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "range_ratio = $&range_ratio"
echo "isum0_ua = $&isum0_ua"
echo "isum32_ua = $&isum32_ua"
echo "isum63_ua = $&isum63_ua"
.endc
.end
