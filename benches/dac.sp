DENRO summed current over the trim codes
* ----------------------------------------------------------------------------
* dac.sp  Summed current over the 64 trim codes
* ----------------------------------------------------------------------------

.include ../circuits/bandgap.spice
.include ../circuits/ctat_bias.spice
* The bias starts from EN low, and the code then steps from 0 to 63 with
* ISUM1 held at the ramp's mid voltage, on the real bandgap, ctat_bias and
* current_summer. relax_core is left out. It reaches VBP and VTH only
* through MOS gates, and the kit's MOS models carry no gate current
* (igcmod = igbmod = 0), so once a code has settled it loads neither line.
* In the bench's earlier DC sweep, each of the 64 points took twice the CPU
* time with it in, for the same figures.

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------

VSUP  vdda  0     {vdd}
VEN   en_src 0    dc {vdd} pwl(0 0 1u 0 1.01u {vdd})
REN   en_src en   1k
VPH1  ph1   0     {vdd}
VPH2  ph2   0     0
* trim code 0 to 63, 1 us a code from 24 us: bit k of the code is a pulse
* train of period 2^(k+1) us that first rises at 24 + 2^k us
VT0   t0_src 0    pulse(0 {vdd} 25u 10n 10n 0.99u 2u)
VT1   t1_src 0    pulse(0 {vdd} 26u 10n 10n 1.99u 4u)
VT2   t2_src 0    pulse(0 {vdd} 28u 10n 10n 3.99u 8u)
VT3   t3_src 0    pulse(0 {vdd} 32u 10n 10n 7.99u 16u)
VT4   t4_src 0    pulse(0 {vdd} 40u 10n 10n 15.99u 32u)
VT5   t5_src 0    pulse(0 {vdd} 56u 10n 10n 31.99u 64u)
RT0   t0_src t0   1k
RT1   t1_src t1   1k
RT2   t2_src t2   1k
RT3   t3_src t3   1k
RT4   t4_src t4   1k
RT5   t5_src t5   1k

* ramp nodes held at the mid-ramp voltage
VIS1  isum1 0     0.4
VIS2  isum2 0     0.4

* slope pins at the nominal code 8
VSLOPE s_high 0    {vdd}
RS0   0      s0    1k
RS1   0      s1    1k
RS2   0      s2    1k
RS3   s_high s3    1k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

XBG   vdda 0 en vbp vth  bandgap
XCT   vdda 0 en vbp vbpc ctat_bias
XSUM  vdda 0 en vbp vbpc t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 ph1 ph2 isum1 isum2 current_summer

* The bench is a transient because DC sweeps failed on the summer with the
* slope trim. Under the sign-off's compatibility mode every DC point is
* solved from scratch, and with the nodeset and two gmin steps that this
* bench used, 55 of the 64 points at ss_cold fell back to transient
* operating points and one landed on the zero-current state.

.control
set num_threads=1

* The operating point is taken with EN low, and the bias starts at 1 us.
* I_SUM is read 0.5 us and 0.95 us into each 1 us hold. Holds of 2 us from
* 30 us gave the same steps within 0.001 percentage points at every corner
* and took about a tenth more CPU time, since each code change costs about
* 100 time points whatever the hold. Gear integration, as in the slope
* bench, because the trapezoidal rule rang at ff and 125 C.
option method=gear
alter ven dc = 0
tran 20n 88u 0 100n
let isum = vector(64)
let mid  = vector(64)
let code = 0
while code lt 64
  let at_mid  = 24.5e-6 + 1e-6*code
  let at_late = 24.95e-6 + 1e-6*code
  meas tran i_mid  find vis1#branch at=$&at_mid
  meas tran i_late find vis1#branch at=$&at_late
  let isum[code] = i_late
  let mid[code]  = i_mid
  let code = code + 1
end
let settle = abs(mid/isum - 1)
let settle_ppm   = 1e6*vecmax(settle)
let steps = 100*(isum[1,63] - isum[0,62])/isum[0,62]
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let range_ratio  = isum[63]/isum[0]
let isum0_ua     = 1e6*isum[0]
let isum32_ua    = 1e6*isum[32]
let isum63_ua    = 1e6*isum[63]
echo "settle_ppm = $&settle_ppm"
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "range_ratio = $&range_ratio"
echo "isum0_ua = $&isum0_ua"
echo "isum32_ua = $&isum32_ua"
echo "isum63_ua = $&isum63_ua"
.endc
.end
