* ----------------------------------------------------------------------------
* bandgap.spice  Bandgap reference and PTAT bias
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
* INP takes the resistor branch and INN the diode branch, and OUT is VBP.

.subckt bandgap_amp VDDA VSSA EN INP INN OUT

* enable
XMI1  ENB  EN   VSSA VSSA sky130_fd_pr__nfet_01v8            w=0.42 l=0.5               ad=0.122 as=0.122 pd=1.42  ps=1.42    $ min size
XMI2  ENB  EN   VDDA VDDA sky130_fd_pr__pfet_01v8            w=0.42 l=0.5               ad=0.122 as=0.122 pd=1.42  ps=1.42    $ min size
XMI3  ENI  ENB  VSSA VSSA sky130_fd_pr__nfet_01v8            w=0.42 l=0.5               ad=0.122 as=0.122 pd=1.42  ps=1.42    $ full VDDA swing
XMI4  ENI  ENB  VDDA VDDA sky130_fd_pr__pfet_01v8            w=0.42 l=0.5               ad=0.122 as=0.122 pd=1.42  ps=1.42    $ full VDDA swing

* bias
* The reference current comes from a resistor, not from VBP. A sink biased
* from VBP adds a conductance of about -gm2 at the output and undoes the
* pole splitting.
XMBS  RT   ENB  VDDA VDDA sky130_fd_pr__pfet_01v8            w=1    l=0.5               ad=0.29  as=0.29  pd=2.58  ps=2.58    $ off with EN low
XRB   RT   NB   VSSA      sky130_fd_pr__res_high_po          w=0.35 l=2250                                                    $ 2.2 Mohm, 0.55 uA
XMB2  NB   NB   VSSA VSSA sky130_fd_pr__nfet_01v8            w=4    l=4                 ad=1.16  as=1.16  pd=8.58  ps=8.58    $ wide, low VDSAT for the tail

* input pair and load
XMT   TAIL NB   VSSA VSSA sky130_fd_pr__nfet_01v8            w=4    l=4    m=4  mult=4  ad=1.16  as=1.16  pd=8.58  ps=8.58    $ 2.2 uA, inputs down to 0.51 V
XM1   D1   INN  TAIL VSSA sky130_fd_pr__nfet_01v8_lvt        w=24   l=8                 ad=6.96  as=6.96  pd=48.58 ps=48.58   $ 0.56 mV pair offset
XM2   V1   INP  TAIL VSSA sky130_fd_pr__nfet_01v8_lvt        w=24   l=8                 ad=6.96  as=6.96  pd=48.58 ps=48.58   $ 0.56 mV pair offset
XM3   D1   D1   VDDA VDDA sky130_fd_pr__pfet_01v8            w=30   l=5                 ad=8.7   as=8.7   pd=60.58 ps=60.58   $ low VSG for headroom, large area
XM4   V1   D1   VDDA VDDA sky130_fd_pr__pfet_01v8            w=30   l=5                 ad=8.7   as=8.7   pd=60.58 ps=60.58   $ low VSG for headroom, large area

* output stage
XM5   OUT  V1   VDDA VDDA sky130_fd_pr__pfet_01v8            w=30   l=5    m=4  mult=4  ad=8.7   as=8.7   pd=60.58 ps=60.58   $ 4x load, no systematic offset
XM6   OUT  NB   VSSA VSSA sky130_fd_pr__nfet_01v8            w=4    l=4    m=8  mult=8  ad=1.16  as=1.16  pd=8.58  ps=8.58    $ 4.4 uA sink

* compensation
XRZ   V1   CZ   VSSA      sky130_fd_pr__res_high_po          w=1    l=130                                                     $ 41 kohm, zero near the output pole
XCC   CZ   OUT            sky130_fd_pr__cap_mim_m3_1         w=56   l=56                                                      $ Miller, 6.5 pF

* shutdown
XMO1  OUT  ENI  VDDA VDDA sky130_fd_pr__pfet_01v8            w=1    l=0.5               ad=0.29  as=0.29  pd=2.58  ps=2.58    $ VBP to VDDA
XMO2  V1   ENI  VDDA VDDA sky130_fd_pr__pfet_01v8            w=1    l=0.5               ad=0.29  as=0.29  pd=2.58  ps=2.58    $ output stage off
XMO3  NB   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8            w=1    l=0.5               ad=0.29  as=0.29  pd=2.58  ps=2.58    $ bias off

.ends bandgap_amp

* ----------------------------------------------------------------------------
* Core, output branch and start-up
* ----------------------------------------------------------------------------

.subckt bandgap_core VDDA VSSA EN VBP VA VB VTH

* enable
XMI1  ENB  EN   VSSA VSSA sky130_fd_pr__nfet_01v8            w=0.42 l=0.5               ad=0.122 as=0.122 pd=1.42  ps=1.42    $ min size
XMI2  ENB  EN   VDDA VDDA sky130_fd_pr__pfet_01v8            w=0.42 l=0.5               ad=0.122 as=0.122 pd=1.42  ps=1.42    $ min size

* PTAT core
XMA   VA   VBP  VDDA VDDA sky130_fd_pr__pfet_01v8            w=1    l=8    m=39 mult=39 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ mirror unit, 39 sets the PTAT weight
XMB   VB   VBP  VDDA VDDA sky130_fd_pr__pfet_01v8            w=1    l=8    m=39 mult=39 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ mirror unit, 39 sets the PTAT weight
XQ1   VSSA VSSA VA        sky130_fd_pr__pnp_05v5_W3p40L3p40                                                                   $ one unit
XQ2   VSSA VSSA E2        sky130_fd_pr__pnp_05v5_W3p40L3p40                m=8  mult=8                                        $ eight units
XR1   VB   E2   VSSA      sky130_fd_pr__res_high_po          w=1    l=84                                                      $ 27 kohm, 2 uA at 25 C

* output branch
XMC   VBG  VBP  VDDA VDDA sky130_fd_pr__pfet_01v8            w=1    l=8    m=39 mult=39 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ mirror unit, 39 sets the PTAT weight
XR2   VBG  E3   VSSA      sky130_fd_pr__res_high_po          w=1    l=830                                                     $ flat VBG near 30 C
XQ3   VSSA VSSA E3        sky130_fd_pr__pnp_05v5_W3p40L3p40                                                                   $ one unit

* threshold divider
XRA   VBG  VTH  VSSA      sky130_fd_pr__res_high_po          w=0.5  l=350                                                     $ upper leg
XRB   VTH  VSSA VSSA      sky130_fd_pr__res_high_po          w=0.5  l=1480                                                    $ lower leg
XCT   VTH  VSSA           sky130_fd_pr__cap_mim_m3_1         w=34   l=34                                                      $ 2.3 pF, kickback

* start-up
* SU rises while VA is at ground and pulls VBP down. Once Q1 conducts, XS2
* holds SU at ground, so XS3 sits at zero gate voltage. XS5 grounds VA while
* EN is low, because leakage alone holds VA near 0.6 V at -40 C, where XS2
* would keep the start-up off.
XS1   SU   ENB  VDDA VDDA sky130_fd_pr__pfet_01v8            w=0.42 l=20                ad=0.122 as=0.122 pd=1.42  ps=1.42    $ weak pull-up
XS2   SU   VA   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt        w=2    l=1                 ad=0.58  as=0.58  pd=4.58  ps=4.58    $ fires at 0.51 V, ff_hot
XS3   VBP  SU   VSSA VSSA sky130_fd_pr__nfet_01v8            w=0.42 l=4                 ad=0.122 as=0.122 pd=1.42  ps=1.42    $ about 20 uA kick
XS4   SU   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8            w=0.42 l=0.5               ad=0.122 as=0.122 pd=1.42  ps=1.42    $ start-up off
XS5   VA   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8            w=0.42 l=1                 ad=0.122 as=0.122 pd=1.42  ps=1.42    $ VA cleared while off

.ends bandgap_core

* ----------------------------------------------------------------------------
* Bandgap
* ----------------------------------------------------------------------------

.subckt bandgap VDDA VSSA EN VBP VTH
Xamp   VDDA VSSA EN VB VA VBP    bandgap_amp
Xcore  VDDA VSSA EN VBP VA VB VTH bandgap_core
.ends bandgap
