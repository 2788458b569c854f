DENRO summed current over threshold against temperature
* ----------------------------------------------------------------------------
* sweep_isum.sp  I_SUM/VTH from -40 C to 125 C at code 32
* ----------------------------------------------------------------------------

.include ../circuits/bandgap.spice
.include ../circuits/ctat_bias.spice
* The frequency of an ideal core is I_SUM/(2 C VTH), so the spread of this
* ratio over temperature is the drift that the bias and summer leave.

VSUP  vdda  0     {vdd}
VEN   en    0     {vdd}
VPH1  ph1   0     {vdd}
VPH2  ph2   0     0
VT0   t0    0     0
VT1   t1    0     0
VT2   t2    0     0
VT3   t3    0     0
VT4   t4    0     0
VT5   t5    0     {vdd}
VIS1  isum1 0     0.4
VIS2  isum2 0     0.4
* slope pins at the nominal code 8
VSLOPE s_high 0    {vdd}
RS0   0      s0    1k
RS1   0      s1    1k
RS2   0      s2    1k
RS3   s_high s3    1k

XBG   vdda 0 en vbp vth  bandgap
XCT   vdda 0 en vbp vbpc ctat_bias
XCV   vdda 0 en vbp vbpc vth vth curvature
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
dc temp -40 125 5
let ratio   = vis1#branch/v(vth)
let norm    = ratio/ratio[13]
let isum_ua = 1e6*vis1#branch
let low_pct  = 100*(vecmin(norm) - 1)
let high_pct = 100*(vecmax(norm) - 1)
let cold_pct = 100*(norm[0] - 1)
let hot_pct  = 100*(norm[33] - 1)
echo "ratio_low_pct = $&low_pct"
echo "ratio_high_pct = $&high_pct"
echo "ratio_cold_pct = $&cold_pct"
echo "ratio_hot_pct = $&hot_pct"
wrdata sweep_isum.txt isum_ua v(vth) norm
.endc
.end
