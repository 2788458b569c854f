DENRO summed current over the trim codes
* ----------------------------------------------------------------------------
* dac.sp  Summed current over the 64 trim codes
* ----------------------------------------------------------------------------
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
* trim code 0 to 63, 2 us a code from 30 us
VT0   t0_src 0    pwl(0 0  32u 0  32.01u {vdd}  34u {vdd}  34.01u 0  36u 0
+                  36.01u {vdd}  38u {vdd}  38.01u 0  40u 0  40.01u {vdd}  42u {vdd}
+                  42.01u 0  44u 0  44.01u {vdd}  46u {vdd}  46.01u 0  48u 0
+                  48.01u {vdd}  50u {vdd}  50.01u 0  52u 0  52.01u {vdd}  54u {vdd}
+                  54.01u 0  56u 0  56.01u {vdd}  58u {vdd}  58.01u 0  60u 0
+                  60.01u {vdd}  62u {vdd}  62.01u 0  64u 0  64.01u {vdd}  66u {vdd}
+                  66.01u 0  68u 0  68.01u {vdd}  70u {vdd}  70.01u 0  72u 0
+                  72.01u {vdd}  74u {vdd}  74.01u 0  76u 0  76.01u {vdd}  78u {vdd}
+                  78.01u 0  80u 0  80.01u {vdd}  82u {vdd}  82.01u 0  84u 0
+                  84.01u {vdd}  86u {vdd}  86.01u 0  88u 0  88.01u {vdd}  90u {vdd}
+                  90.01u 0  92u 0  92.01u {vdd}  94u {vdd}  94.01u 0  96u 0
+                  96.01u {vdd}  98u {vdd}  98.01u 0  100u 0  100.01u {vdd}  102u {vdd}
+                  102.01u 0  104u 0  104.01u {vdd}  106u {vdd}  106.01u 0  108u 0
+                  108.01u {vdd}  110u {vdd}  110.01u 0  112u 0  112.01u {vdd}  114u {vdd}
+                  114.01u 0  116u 0  116.01u {vdd}  118u {vdd}  118.01u 0  120u 0
+                  120.01u {vdd}  122u {vdd}  122.01u 0  124u 0  124.01u {vdd}  126u {vdd}
+                  126.01u 0  128u 0  128.01u {vdd}  130u {vdd}  130.01u 0  132u 0
+                  132.01u {vdd}  134u {vdd}  134.01u 0  136u 0  136.01u {vdd}  138u {vdd}
+                  138.01u 0  140u 0  140.01u {vdd}  142u {vdd}  142.01u 0  144u 0
+                  144.01u {vdd}  146u {vdd}  146.01u 0  148u 0  148.01u {vdd}  150u {vdd}
+                  150.01u 0  152u 0  152.01u {vdd}  154u {vdd}  154.01u 0  156u 0
+                  156.01u {vdd})
VT1   t1_src 0    pwl(0 0  34u 0  34.01u {vdd}  38u {vdd}  38.01u 0  42u 0
+                  42.01u {vdd}  46u {vdd}  46.01u 0  50u 0  50.01u {vdd}  54u {vdd}
+                  54.01u 0  58u 0  58.01u {vdd}  62u {vdd}  62.01u 0  66u 0
+                  66.01u {vdd}  70u {vdd}  70.01u 0  74u 0  74.01u {vdd}  78u {vdd}
+                  78.01u 0  82u 0  82.01u {vdd}  86u {vdd}  86.01u 0  90u 0
+                  90.01u {vdd}  94u {vdd}  94.01u 0  98u 0  98.01u {vdd}  102u {vdd}
+                  102.01u 0  106u 0  106.01u {vdd}  110u {vdd}  110.01u 0  114u 0
+                  114.01u {vdd}  118u {vdd}  118.01u 0  122u 0  122.01u {vdd}  126u {vdd}
+                  126.01u 0  130u 0  130.01u {vdd}  134u {vdd}  134.01u 0  138u 0
+                  138.01u {vdd}  142u {vdd}  142.01u 0  146u 0  146.01u {vdd}  150u {vdd}
+                  150.01u 0  154u 0  154.01u {vdd})
VT2   t2_src 0    pwl(0 0  38u 0  38.01u {vdd}  46u {vdd}  46.01u 0  54u 0
+                  54.01u {vdd}  62u {vdd}  62.01u 0  70u 0  70.01u {vdd}  78u {vdd}
+                  78.01u 0  86u 0  86.01u {vdd}  94u {vdd}  94.01u 0  102u 0
+                  102.01u {vdd}  110u {vdd}  110.01u 0  118u 0  118.01u {vdd}  126u {vdd}
+                  126.01u 0  134u 0  134.01u {vdd}  142u {vdd}  142.01u 0  150u 0
+                  150.01u {vdd})
VT3   t3_src 0    pwl(0 0  46u 0  46.01u {vdd}  62u {vdd}  62.01u 0  78u 0
+                  78.01u {vdd}  94u {vdd}  94.01u 0  110u 0  110.01u {vdd}  126u {vdd}
+                  126.01u 0  142u 0  142.01u {vdd})
VT4   t4_src 0    pwl(0 0  62u 0  62.01u {vdd}  94u {vdd}  94.01u 0  126u 0
+                  126.01u {vdd})
VT5   t5_src 0    pwl(0 0  94u 0  94.01u {vdd})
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
* I_SUM is read 1.0 us and 1.9 us into each 2 us hold. Gear integration,
* as in the slope bench, because the trapezoidal rule rang at ff and 125 C.
option method=gear
alter ven dc = 0
tran 20n 158u 0 100n
let isum = vector(64)
let mid  = vector(64)
let code = 0
while code lt 64
  let at_mid  = 31e-6 + 2e-6*code
  let at_late = 31.9e-6 + 2e-6*code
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
