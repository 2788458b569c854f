* ----------------------------------------------------------------------------
* bandgap_core.spice  PTAT core, output branch, divider and start-up
* ----------------------------------------------------------------------------
* Every res_high_po is a string of one kit-width segment. R1 and R2 share the
* 1.41 um by 59 um segment, which ctat_core's R3 uses too, and RA and RB the
* 0.69 um by 123 um one, so each ratio is a count of equal segments.

.subckt bandgap_core VDDA VSSA EN VBP VA VB VTH

* enable
XMI1  ENB  EN   VSSA VSSA sky130_fd_pr__nfet_01v8            w=0.42 l=0.5               ad=0.122 as=0.122 pd=1.42  ps=1.42    $ min size
XMI2  ENB  EN   VDDA VDDA sky130_fd_pr__pfet_01v8            w=0.42 l=0.5               ad=0.122 as=0.122 pd=1.42  ps=1.42    $ min size

* PTAT core
XMA   VA   VBP  VDDA VDDA sky130_fd_pr__pfet_01v8            w=1    l=8    m=39 mult=39 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ mirror unit, 39 sets the PTAT weight
XMB   VB   VBP  VDDA VDDA sky130_fd_pr__pfet_01v8            w=1    l=8    m=39 mult=39 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ mirror unit, 39 sets the PTAT weight
XQ1   VSSA VSSA VA        sky130_fd_pr__pnp_05v5_W3p40L3p40                                                                   $ one unit
XQ2   VSSA VSSA E2        sky130_fd_pr__pnp_05v5_W3p40L3p40                m=8  mult=8                                        $ eight units

* R1
XR1_1   VB    R1N1  VSSA   sky130_fd_pr__res_high_po_1p41    l=59              $ 27.8 kohm, 2 uA at 25 C, two units
XR1_2   R1N1  E2    VSSA   sky130_fd_pr__res_high_po_1p41    l=59

* output branch
XMC   VBG  VBP  VDDA VDDA sky130_fd_pr__pfet_01v8            w=1    l=8    m=39 mult=39 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ mirror unit, 39 sets the PTAT weight
XQ3   VSSA VSSA E3        sky130_fd_pr__pnp_05v5_W3p40L3p40                                                                   $ one unit

* R2
XR2_1   VBG   R2N1  VSSA   sky130_fd_pr__res_high_po_1p41    l=59              $ 19 units of R1, VBG near 1.2 V
XR2_2   R2N1  R2N2  VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR2_3   R2N2  R2N3  VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR2_4   R2N3  R2N4  VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR2_5   R2N4  R2N5  VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR2_6   R2N5  R2N6  VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR2_7   R2N6  R2N7  VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR2_8   R2N7  R2N8  VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR2_9   R2N8  R2N9  VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR2_10  R2N9  R2N10 VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR2_11  R2N10 R2N11 VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR2_12  R2N11 R2N12 VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR2_13  R2N12 R2N13 VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR2_14  R2N13 R2N14 VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR2_15  R2N14 R2N15 VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR2_16  R2N15 R2N16 VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR2_17  R2N16 R2N17 VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR2_18  R2N17 R2N18 VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR2_19  R2N18 E3    VSSA   sky130_fd_pr__res_high_po_1p41    l=59

* threshold divider
XRA_1   VBG   RAN1  VSSA   sky130_fd_pr__res_high_po_0p69    l=123             $ upper leg, four divider units
XRA_2   RAN1  RAN2  VSSA   sky130_fd_pr__res_high_po_0p69    l=123
XRA_3   RAN2  RAN3  VSSA   sky130_fd_pr__res_high_po_0p69    l=123
XRA_4   RAN3  VTH   VSSA   sky130_fd_pr__res_high_po_0p69    l=123

XRB_1   VTH   RBN1  VSSA   sky130_fd_pr__res_high_po_0p69    l=123             $ lower leg, 17 divider units
XRB_2   RBN1  RBN2  VSSA   sky130_fd_pr__res_high_po_0p69    l=123
XRB_3   RBN2  RBN3  VSSA   sky130_fd_pr__res_high_po_0p69    l=123
XRB_4   RBN3  RBN4  VSSA   sky130_fd_pr__res_high_po_0p69    l=123
XRB_5   RBN4  RBN5  VSSA   sky130_fd_pr__res_high_po_0p69    l=123
XRB_6   RBN5  RBN6  VSSA   sky130_fd_pr__res_high_po_0p69    l=123
XRB_7   RBN6  RBN7  VSSA   sky130_fd_pr__res_high_po_0p69    l=123
XRB_8   RBN7  RBN8  VSSA   sky130_fd_pr__res_high_po_0p69    l=123
XRB_9   RBN8  RBN9  VSSA   sky130_fd_pr__res_high_po_0p69    l=123
XRB_10  RBN9  RBN10 VSSA   sky130_fd_pr__res_high_po_0p69    l=123
XRB_11  RBN10 RBN11 VSSA   sky130_fd_pr__res_high_po_0p69    l=123
XRB_12  RBN11 RBN12 VSSA   sky130_fd_pr__res_high_po_0p69    l=123
XRB_13  RBN12 RBN13 VSSA   sky130_fd_pr__res_high_po_0p69    l=123
XRB_14  RBN13 RBN14 VSSA   sky130_fd_pr__res_high_po_0p69    l=123
XRB_15  RBN14 RBN15 VSSA   sky130_fd_pr__res_high_po_0p69    l=123
XRB_16  RBN15 RBN16 VSSA   sky130_fd_pr__res_high_po_0p69    l=123
XRB_17  RBN16 VSSA  VSSA   sky130_fd_pr__res_high_po_0p69    l=123

XCT   VTH  VSSA           sky130_fd_pr__cap_mim_m3_1         w=17   l=17   m=4                                                $ 2.3 pF in four units, kickback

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
