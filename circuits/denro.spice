* ----------------------------------------------------------------------------
* denro.spice  DENRO top level with estimated wire loads
* ----------------------------------------------------------------------------
* The leaf blocks come from their own files through the sign-off tool, which
* lists them as cells. Only the wiring between blocks lives here.

.include bandgap.spice
.include ctat_bias.spice

.subckt denro VDDA VSSA EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SLOPE0 SLOPE1 SLOPE2 SLOPE3 CLK_OUT

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

XBG   VDDB VSSA EN VBP VTH                bandgap
XCT   VDDB VSSA EN VBP VBPC               ctat_bias
XCV   VDDB VSSA EN VBP VBPC VTH VTH       curvature
XSUM  VDDS VSSA EN VBP VBPC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SLOPE0 SLOPE1 SLOPE2 SLOPE3
+     PH1 PH2 ISUM1 ISUM2 current_summer
XCORE VDDC VSSA EN VBP VTH ISUM1 ISUM2 PH1 PH2 CLK_OUT relax_core

* ----------------------------------------------------------------------------
* VDDA star
* ----------------------------------------------------------------------------
* One strap from the pin to each group, 5 um of metal 3, so that no group's
* current drops more than 0.2 mV between the bias and a copy of its gate
* lines. The lengths are those of the planned floorplan.

RVB   VDDA  VDDB  sky130_fd_pr__res_generic_m3 w=5u l=300u   $ bandgap, ctat_bias, curvature, 22 uA
RVS   VDDA  VDDS  sky130_fd_pr__res_generic_m3 w=5u l=200u   $ current_summer, 16 uA
RVC   VDDA  VDDC  sky130_fd_pr__res_generic_m3 w=5u l=300u   $ relax_core and its buffer, 48 uA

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
