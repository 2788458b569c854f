DENRO summed current over threshold against supply
* ----------------------------------------------------------------------------
* sweep_supply.sp  I_SUM/VTH at 1.62 V and 1.98 V, three temperatures
* ----------------------------------------------------------------------------

.include ../circuits/bandgap.spice
.include ../circuits/ctat_bias.spice
* Code 32 with ISUM1 held at the mid-ramp voltage. The spread of I_SUM/VTH
* between the supply ends is the part of the supply sensitivity that the
* bias blocks and the summer leave at DC, apart from the relaxation core.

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

.control
set num_threads=1

* Each operating point starts a new plot, so results go into variables.
foreach temperature -40 25 125
  foreach supply 1.62 1.98
    alterparam vdd = $supply
    reset
    option temp = $temperature
    op
    let ratio    = i(vis1)/v(vth)
    let headroom = v(vdda) - v(xsum.sum)
    set ratio_{$supply} = "$&ratio"
    set headroom_{$supply} = "$&headroom"
  end
  set label = $temperature
  if $temperature lt 0
    set label = m40
  end
  let spread = 100*($ratio_1.62 - $ratio_1.98)/$ratio_1.98
  let unit_vsd = $headroom_1.62
  echo "spread_{$label}c_pct = $&spread"
  echo "unit_vsd_{$label}c_1v62 = $&unit_vsd"
end
.endc
.end
