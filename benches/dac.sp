DENRO summed current over the trim codes
* ----------------------------------------------------------------------------
* dac.sp  Summed current over the 64 trim codes
* ----------------------------------------------------------------------------
* DC sweep of the code with ISUM1 held at the ramp's mid voltage. The bias
* blocks are real, and relax_core hangs on VBP and VTH as their load.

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
XCORE vdda 0 en vbp vth core_ramp1 core_ramp2 core_ph1 core_ph2 core_clk relax_core
* The core loads VBP and VTH with both ramps held discharged. Its ramps
* stay off the held summer outputs, because its reset switches would sink
* current from them.
VCR1  core_ramp1 0 0
VCR2  core_ramp2 0 0
CPH1  core_ph1 0 15f
CPH2  core_ph2 0 15f
CCLK  core_clk 0 0.2p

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
