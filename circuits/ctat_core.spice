* ----------------------------------------------------------------------------
* ctat_core.spice  VEB reference, pass device and R3
* ----------------------------------------------------------------------------
* R3 is a string of the bandgap's 1.41 um by 59 um segment, the one that R1
* is made of, so I_CTAT/I_PTAT holds over process. NC, the pass device's
* unit count, is tuned for zero drift and kept as a parameter.

.subckt ctat_core VDDA VSSA VBP VBPC VEB X
.param nc = 66

XMQ   VEB  VBP  VDDA VDDA sky130_fd_pr__pfet_01v8            w=1    l=8           m=19   mult=19   ad=0.29  as=0.29  pd=2.58  ps=2.58    $ 1 uA into Q4
XQ4   VSSA VSSA VEB       sky130_fd_pr__pnp_05v5_W3p40L3p40                                                                              $ one unit

XMP   X    VBPC VDDA VDDA sky130_fd_pr__pfet_01v8            w=1    l=8           m={nc} mult={nc} ad=0.29  as=0.29  pd=2.58  ps=2.58    $ mirror unit

* R3
XR3_1   X     R3N1  VSSA   sky130_fd_pr__res_high_po_1p41    l=59              $ 16 units of R1
XR3_2   R3N1  R3N2  VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR3_3   R3N2  R3N3  VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR3_4   R3N3  R3N4  VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR3_5   R3N4  R3N5  VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR3_6   R3N5  R3N6  VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR3_7   R3N6  R3N7  VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR3_8   R3N7  R3N8  VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR3_9   R3N8  R3N9  VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR3_10  R3N9  R3N10 VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR3_11  R3N10 R3N11 VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR3_12  R3N11 R3N12 VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR3_13  R3N12 R3N13 VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR3_14  R3N13 R3N14 VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR3_15  R3N14 R3N15 VSSA   sky130_fd_pr__res_high_po_1p41    l=59
XR3_16  R3N15 VSSA  VSSA   sky130_fd_pr__res_high_po_1p41    l=59

.ends ctat_core
