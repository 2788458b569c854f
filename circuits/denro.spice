* ----------------------------------------------------------------------------
* denro.spice  DENRO top level with estimated wire loads
* ----------------------------------------------------------------------------
* The leaf blocks come from their own files through the sign-off tool, which
* lists them as cells. Only the wiring between blocks lives here.

.subckt denro VDDA VSSA EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SLOPE0 SLOPE1 SLOPE2 SLOPE3 CLK_OUT

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

XBG   VDDA VSSA EN VBP VTH                bandgap
XCT   VDDA VSSA EN VBP VBPC               ctat_bias
XCV   VDDA VSSA EN VBP VBPC VTH VTH       curvature
XSUM  VDDA VSSA EN VBP VBPC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SLOPE0 SLOPE1 SLOPE2 SLOPE3
+     PH1 PH2 ISUM1 ISUM2 current_summer
XCORE VDDA VSSA EN VBP VTH ISUM1 ISUM2 PH1 PH2 CLK_OUT relax_core

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Metal 2 and 3 at about 0.1 fF/um over the planned floorplan. The ramp
* nodes get the short run from the summer's cascodes to the capacitors.

CWVBP   VBP   VSSA 66f      $ 560 um gate line to summer, CTAT bias, curvature and core
CWVBPC  VBPC  VSSA 46f      $ 410 um to the summer and curvature
CWVTH   VTH   VSSA 36f      $ 310 um to both comparators and curvature
CWIS1   ISUM1 VSSA 12f      $ 100 um cascode to C1
CWIS2   ISUM2 VSSA 12f      $ 100 um cascode to C2
CWPH1   PH1   VSSA 15f      $ 150 um core to summer
CWPH2   PH2   VSSA 15f      $ 150 um core to summer
CWEN    EN    VSSA 30f      $ pin to four blocks

.ends denro
