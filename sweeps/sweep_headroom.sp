DENRO summed current against output voltage at code 63
* ----------------------------------------------------------------------------
* sweep_headroom.sp  I_SUM against ISUM1 voltage, code 63
* ----------------------------------------------------------------------------

.include ../circuits/bandgap.spice
.include ../circuits/ctat_bias.spice

VSUP  vdda  0     {vdd}
VEN   en    0     {vdd}
VPH1  ph1   0     {vdd}
VPH2  ph2   0     0
VT0   t0    0     {vdd}
VT1   t1    0     {vdd}
VT2   t2    0     {vdd}
VT3   t3    0     {vdd}
VT4   t4    0     {vdd}
VT5   t5    0     {vdd}
VIS1  isum1 0     0
VIS2  isum2 0     0
* slope pins at the nominal code 8
VSLOPE s_high 0    {vdd}
RS0   0      s0    1k
RS1   0      s1    1k
RS2   0      s2    1k
RS3   s_high s3    1k

XBG   vdda 0 en vbp vth  bandgap
XCT   vdda 0 en vbp vbpc ctat_bias
XSUM  vdda 0 en vbp vbpc t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 ph1 ph2 isum1 isum2 current_summer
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
dc vis1 0 1.4 0.02
let isum = vis1#branch
let ref  = isum[20]
let droop = 100*(isum/ref - 1)
let at_0v9 = droop[45]
let at_1v0 = droop[50]
let at_1v1 = droop[55]
echo "droop_0v9_pct = $&at_0v9"
echo "droop_1v0_pct = $&at_1v0"
echo "droop_1v1_pct = $&at_1v1"
wrdata sweep_headroom.txt droop
.endc
.end
