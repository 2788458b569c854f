DENRO curvature correction of VTH against temperature
* ----------------------------------------------------------------------------
* curvature.sp  Hinge currents, knees and the VTH correction
* ----------------------------------------------------------------------------

.include ../circuits/bandgap.spice
.include ../circuits/ctat_bias.spice
* The bias blocks run with their real loads, the summer's outputs held at
* the ramp's mid voltage and the core's ramps held discharged. A transient
* from EN low shows how the hinge currents settle while ctat_bias brings up
* VBPC. A temperature sweep then runs with the curvature cell on, and off at
* the ends of the range, and the difference of VTH is the correction.

VSUP  vdda  0     {vdd}
VEN   en_src 0    dc {vdd} pwl(0 0 1u 0 1.01u {vdd})
REN   en_src en   1k
VENC  enc_src 0   dc {vdd} pwl(0 0 1u 0 1.01u {vdd})
RENC  enc_src en_curv 1k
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
XCV   vdda 0 en_curv vbp vbpc ihot icold curvature
XSUM  vdda 0 en vbp vbpc t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 ph1 ph2 isum1 isum2 current_summer
XCORE vdda 0 en vbp vth core_ramp1 core_ramp2 core_ph1 core_ph2 core_clk relax_core
VCR1  core_ramp1 0 0
VCR2  core_ramp2 0 0
CPH1  core_ph1 0 15f
CPH2  core_ph2 0 15f
CCLK  core_clk 0 0.2p

* hinge outputs into VTH through ammeters
VMH   vth   ihot  0
VMC   vth   icold 0

* The solver keeps its default stepping. The dac bench's nodeset led it to
* false points with VTH near 0.95 V at ff and low temperatures, and its two
* gmin steps let the -40 C point at ss with low passives and 1.62 V fall
* onto the zero-current state.

.control
set num_threads=1

* enable at 1 us, at the corner's own temperature, from an operating point
* with EN low
* Gear integration, because under the trapezoidal rule the hinge ammeters
* kept a standing error of about 2 nA once the nodes stood still, where the
* operating point reads 1 pA.
alter ven dc = 0
alter venc dc = 0
option method=gear
tran 10n 26u 0 20n
let ihot_na  = 1e9*vmh#branch
let icold_na = 1e9*vmc#branch
meas tran hot_final_na  find ihot_na  at=26u
meas tran cold_final_na find icold_na at=26u
let hot_peak_na  = vecmax(ihot_na)
let cold_peak_na = vecmax(icold_na)
let late = time gt 1u
let outside = late*((abs(ihot_na - hot_final_na) gt 0.5) + (abs(icold_na - cold_final_na) gt 0.5))
let hinge_settle_us = vecmax(outside*time)*1e6 - 1
echo "hot_peak_na = $&hot_peak_na"
echo "cold_peak_na = $&cold_peak_na"
echo "hinge_settle_us = $&hinge_settle_us"
wrdata curvature_enable.txt ihot_na icold_na v(vth) v(vbpc)
let supply = v(vdda)[length(time)-1]
set supply = "$&supply"

* temperature sweep as a chain of operating points
* Each point starts from the one before, up from 25 C and then down. A dc
* sweep of temperature solves every point from scratch under the sign-off's
* compatibility mode, and at ss with low passives and 1.62 V most points
* fell onto the zero-current state. The cell is switched off at each end
* for the uncorrected VTH.
alter ven dc = $supply
alter venc dc = $supply
echo "* temp ihot_na icold_na vth" > curvature_on.txt
echo "* temp vth" > curvature_off.txt
* A point whose operating point falls onto the zero-current state (at ff
* and -40 C in one mismatch sample) is read instead at the end of a 25 us
* transient from EN low at that temperature, where the bias has started,
* and the post counts such points.
foreach temperature 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125 20 15 10 5 0 -5 -10 -15 -20 -25 -30 -35 -40
  option temp = $temperature
  op
  let ihot  = 1e9*vmh#branch
  let icold = 1e9*vmc#branch
  let vt    = v(vth)
  if vt lt 0.5
    alter ven dc = 0
    alter venc dc = 0
    tran 10n 25u 0 100n
    let last  = length(time) - 1
    let ihot  = 1e9*vmh#branch[last]
    let icold = 1e9*vmc#branch[last]
    let vt    = v(vth)[last]
    alter ven dc = $supply
    alter venc dc = $supply
    echo "* transient point $temperature" >> curvature_on.txt
  end
  echo "$temperature $&ihot $&icold $&vt" >> curvature_on.txt
  set end_point = 0
  if $temperature eq 125
    set end_point = 1
  end
  if $temperature eq -40
    set end_point = 1
  end
  if $end_point eq 1
    alter venc dc = 0
    op
    let vt = v(vth)
    if vt lt 0.5
      alter ven dc = 0
      alter @venc[pwl] = [ 0 0 1e-6 0 ]
      tran 10n 25u 0 100n
      let vt = v(vth)[length(time) - 1]
      alter ven dc = $supply
      alter @venc[pwl] = [ 0 0 1e-6 0 1.01e-6 $supply ]
      echo "* transient point $temperature off" >> curvature_on.txt
    end
    echo "$temperature $&vt" >> curvature_off.txt
    alter venc dc = $supply
  end
end
.endc
.end
