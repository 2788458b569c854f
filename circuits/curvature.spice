* ----------------------------------------------------------------------------
* curvature.spice  Hinge currents that pull VTH down at both ends
* ----------------------------------------------------------------------------
* IHOT sinks max(0, a*I_PTAT - b*I_CTAT), zero below a knee near 62 C.
* ICOLD sinks max(0, c*I_CTAT - d*I_PTAT), zero above a knee near 11 C.
* Both outputs go to VTH, whose Thevenin resistance is about 0.34 Mohm, so
* about 20 nA at each end of the range takes VTH down by about 0.9%.
*
* The knees are ratios of unit counts. Every PMOS on VBP and VBPC is the
* 1 um by 8 um unit of the bias chain, because longer devices of the same
* W/L carry a different share of the unit's current with their own
* temperature slope, which moves the knees.

.subckt curvature VDDA VSSA EN VBP VBPC IHOT ICOLD

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMI1  ENB  EN   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ min size
XMI2  ENB  EN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ min size

* ----------------------------------------------------------------------------
* Hot hinge
* ----------------------------------------------------------------------------
XHP   H     VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=8  m=10 mult=10 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ a = 10 units, 1.1% mismatch
XHC   HR    VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=8  m=14 mult=14 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ b = 14 units, knee near 62 C
XHR   HR    HR   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5  l=20 m=4  mult=4  ad=0.72  as=0.72  pd=5.58 ps=5.58   $ 0.5% mismatch, saturated at 0.1 V
XHM   H     HR   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5  l=20 m=4  mult=4  ad=0.72  as=0.72  pd=5.58 ps=5.58   $ sinks b*I_CTAT from H
XHD   H     H    VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=8  m=10 mult=10 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ takes the excess
XHO   IHOT  H    VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=8               ad=0.29  as=0.29  pd=2.58 ps=2.58   $ a tenth, 20 nA at 125 C
XHE   H     ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5             ad=0.122 as=0.122 pd=1.42 ps=1.42   $ off with EN low

* ----------------------------------------------------------------------------
* Cold hinge
* ----------------------------------------------------------------------------
XCC   C     VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=8  m=8  mult=8  ad=0.29  as=0.29  pd=2.58 ps=2.58   $ c = 8 units, knee near 11 C
XCP   CR    VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=8  m=8  mult=8  ad=0.29  as=0.29  pd=2.58 ps=2.58   $ d = 8 units, 1.3% mismatch
XCR   CR    CR   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5  l=20 m=4  mult=4  ad=0.72  as=0.72  pd=5.58 ps=5.58   $ 0.5% mismatch, saturated at 0.1 V
XCM   C     CR   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5  l=20 m=4  mult=4  ad=0.72  as=0.72  pd=5.58 ps=5.58   $ sinks d*I_PTAT from C
XCD   C     C    VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=8  m=11 mult=11 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ takes the excess
XCO   ICOLD C    VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=8  m=2  mult=2  ad=0.29  as=0.29  pd=2.58 ps=2.58   $ two elevenths, 21 nA at -40 C
XCE   C     ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5             ad=0.122 as=0.122 pd=1.42 ps=1.42   $ off with EN low

.ends curvature
