DENRO summed current over the slope codes
* ----------------------------------------------------------------------------
* slope.sp  Summed current over the 16 slope codes at three temperatures
* ----------------------------------------------------------------------------

.include ../circuits/bandgap.spice
.include ../circuits/ctat_bias.spice
* At -40 C, 25 C and 125 C the bias starts from EN low, and the slope code
* then steps from 0 to 15, at trim code 32 with ISUM1 held at the ramp's mid
* voltage. relax_core is left out, as in the dac bench. VTH does not depend
* on the slope code, so the tilt of I_SUM from -40 C to 125 C is the tilt
* of f.
*
* The bench is a transient because DC sweeps failed. Under the sign-off's
* compatibility mode every DC point is solved from scratch, and at 125 C
* most points fell onto a false state with 28% more current. With a nodeset
* from a start-up transient at each temperature, the -40 C points at tt
* failed every stepping method and took minutes each.

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------

VSUP  vdda  0     {vdd}
VEN   en_src 0    dc {vdd} pwl(0 0 1u 0 1.01u {vdd})
REN   en_src en   1k
VPH1  ph1   0     {vdd}
VPH2  ph2   0     0
VT0   t0    0     0
VT1   t1    0     0
VT2   t2    0     0
VT3   t3    0     0
VT4   t4    0     0
VT5   t5    0     {vdd}
* slope code 0 to 15, 2 us a code from 30 us
VS0   s0_src 0    pwl(0 0  32u 0  32.01u {vdd}  34u {vdd}  34.01u 0  36u 0
+                  36.01u {vdd}  38u {vdd}  38.01u 0  40u 0  40.01u {vdd}  42u {vdd}
+                  42.01u 0  44u 0  44.01u {vdd}  46u {vdd}  46.01u 0  48u 0
+                  48.01u {vdd}  50u {vdd}  50.01u 0  52u 0  52.01u {vdd}  54u {vdd}
+                  54.01u 0  56u 0  56.01u {vdd}  58u {vdd}  58.01u 0  60u 0
+                  60.01u {vdd})
VS1   s1_src 0    pwl(0 0  34u 0  34.01u {vdd}  38u {vdd}  38.01u 0  42u 0
+                  42.01u {vdd}  46u {vdd}  46.01u 0  50u 0  50.01u {vdd}  54u {vdd}
+                  54.01u 0  58u 0  58.01u {vdd})
VS2   s2_src 0    pwl(0 0  38u 0  38.01u {vdd}  46u {vdd}  46.01u 0  54u 0
+                  54.01u {vdd})
VS3   s3_src 0    pwl(0 0  46u 0  46.01u {vdd})
RS0   s0_src s0   1k
RS1   s1_src s1   1k
RS2   s2_src s2   1k
RS3   s3_src s3   1k

* ramp nodes held at the mid-ramp voltage
VIS1  isum1 0     0.4
VIS2  isum2 0     0.4

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

XBG   vdda 0 en vbp vth  bandgap
XCT   vdda 0 en vbp vbpc ctat_bias
XCV   vdda 0 en vbp vbpc vth vth curvature
XSUM  vdda 0 en vbp vbpc t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 ph1 ph2 isum1 isum2 current_summer

.control
set num_threads=1

* The operating point is taken with EN low, and the bias starts at 1 us.
* I_SUM is read 1.0 us and 1.9 us into each 2 us hold. Gear integration,
* because the trapezoidal rule kept I_SUM ringing by 0.05% at ff and 125 C.
option method=gear
echo "* temp code isum_mid isum_late vth" > slope_points.txt
foreach temperature 25 -40 125
  option temp = $temperature
  alter ven dc = 0
  tran 20n 62u 0 100n
  let code = 0
  while code lt 16
    let at_mid  = 31e-6 + 2e-6*code
    let at_late = 31.9e-6 + 2e-6*code
    meas tran i_mid  find vis1#branch at=$&at_mid
    meas tran i_late find vis1#branch at=$&at_late
    meas tran vt     find v(vth)      at=$&at_late
    echo "$temperature $&code $&i_mid $&i_late $&vt" >> slope_points.txt
    let code = code + 1
  end
end
.endc
.end
