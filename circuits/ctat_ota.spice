* ----------------------------------------------------------------------------
* ctat_ota.spice  OTA that forces VEB4 across R3
* ----------------------------------------------------------------------------
* INP takes node X and INN takes VEB4. The pair is split into two tails with
* RS between the sources, which cuts gm to about a sixth while the OTA keeps
* 3 uA to slew the 25 pF on VBPC. The price is offset, since the load's
* mismatch is referred to the input by the same factor of six.

.subckt ctat_ota VDDA VSSA EN VBP INP INN OUT

* enable
XMI1  ENB  EN   VSSA VSSA sky130_fd_pr__nfet_01v8            w=0.42 l=0.5                          ad=0.122 as=0.122 pd=1.42  ps=1.42    $ min size
XMI2  ENB  EN   VDDA VDDA sky130_fd_pr__pfet_01v8            w=0.42 l=0.5                          ad=0.122 as=0.122 pd=1.42  ps=1.42    $ min size
XMI3  ENI  ENB  VSSA VSSA sky130_fd_pr__nfet_01v8            w=0.42 l=0.5                          ad=0.122 as=0.122 pd=1.42  ps=1.42    $ full VDDA swing
XMI4  ENI  ENB  VDDA VDDA sky130_fd_pr__pfet_01v8            w=0.42 l=0.5                          ad=0.122 as=0.122 pd=1.42  ps=1.42    $ full VDDA swing

* bias from VBP
XMB1  NB   VBP  VDDA VDDA sky130_fd_pr__pfet_01v8            w=1    l=8           m=9    mult=9    ad=0.29  as=0.29  pd=2.58  ps=2.58    $ 9 units, 0.5 uA
XMB2  NB   NB   VSSA VSSA sky130_fd_pr__nfet_01v8            w=8    l=8                            ad=2.32  as=2.32  pd=16.58 ps=16.58   $ low VDSAT for the tails

* degenerated input pair
XMT1  S1   NB   VSSA VSSA sky130_fd_pr__nfet_01v8            w=8    l=8           m=3    mult=3    ad=2.32  as=2.32  pd=16.58 ps=16.58   $ 1.5 uA, area against offset
XMT2  S2   NB   VSSA VSSA sky130_fd_pr__nfet_01v8            w=8    l=8           m=3    mult=3    ad=2.32  as=2.32  pd=16.58 ps=16.58   $ 1.5 uA, area against offset
XRS1  S1   RS1  VSSA      sky130_fd_pr__res_high_po_0p69     l=181                                                                $ 258 kohm degeneration in three
XRS2  RS1  RS2  VSSA      sky130_fd_pr__res_high_po_0p69     l=181
XRS3  RS2  S2   VSSA      sky130_fd_pr__res_high_po_0p69     l=181
XM1   D1   INP  S1   VSSA sky130_fd_pr__nfet_01v8_lvt        w=8    l=2                            ad=2.32  as=2.32  pd=16.58 ps=16.58   $ weak inversion at 0.51 V input
XM2   OUT  INN  S2   VSSA sky130_fd_pr__nfet_01v8_lvt        w=8    l=2                            ad=2.32  as=2.32  pd=16.58 ps=16.58   $ weak inversion at 0.51 V input
XM3   D1   D1   VDDA VDDA sky130_fd_pr__pfet_01v8            w=8    l=8           m=4    mult=4    ad=2.32  as=2.32  pd=16.58 ps=16.58   $ 32 um in four, low VSG, large area
XM4   OUT  D1   VDDA VDDA sky130_fd_pr__pfet_01v8            w=8    l=8           m=4    mult=4    ad=2.32  as=2.32  pd=16.58 ps=16.58   $ 32 um in four, low VSG, large area

* compensation
* The mirror pole at D1 sits near 4 MHz, so VBPC carries extra capacitance to
* VDDA. None goes from VBPC to node X, since that would pull the pole at X
* below the unity-gain frequency.
XCB   OUT  VDDA           sky130_fd_pr__cap_mim_m3_1         w=22   l=22          m=9                                                    $ 9 pF in nine units, dominant pole

* slew boost
* While node X is near ground the OTA alone would take several microseconds
* to pull VBPC down from VDDA, so XS3 helps until X passes about 0.35 V.
* XS2 then holds SU at ground and XS3 sits at zero gate voltage. X settles
* near 0.49 V at ss and 125 C, and XS2 must still hold SU under 20 mV there
* against XS1 at 1.98 V, or XS3 sinks current from VBPC and I_CTAT rises.
XS1   SU   ENB  VDDA VDDA sky130_fd_pr__pfet_01v8            w=0.42 l=20                           ad=0.122 as=0.122 pd=1.42  ps=1.42    $ weak pull-up
XS2   SU   INP  VSSA VSSA sky130_fd_pr__nfet_01v8_lvt        w=4    l=1                            ad=1.16  as=1.16  pd=8.58  ps=8.58    $ holds SU at 0.49 V, ss, 125 C
XS3   OUT  SU   VSSA VSSA sky130_fd_pr__nfet_01v8            w=0.42 l=4                            ad=0.122 as=0.122 pd=1.42  ps=1.42    $ about 20 uA
XS4   SU   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8            w=0.42 l=0.5                          ad=0.122 as=0.122 pd=1.42  ps=1.42    $ boost off

* shutdown
XMO1  OUT  ENI  VDDA VDDA sky130_fd_pr__pfet_01v8            w=1    l=0.5                          ad=0.29  as=0.29  pd=2.58  ps=2.58    $ VBPC to VDDA
XMO2  NB   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8            w=1    l=0.5                          ad=0.29  as=0.29  pd=2.58  ps=2.58    $ bias off

.ends ctat_ota
