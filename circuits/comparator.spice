* ----------------------------------------------------------------------------
* comparator.spice  Continuous-time ramp comparator
* ----------------------------------------------------------------------------
* OUTN falls when INP rises above INM. The input pair runs near weak
* inversion on a PTAT tail, which holds its gm nearly constant over
* temperature.

.subckt comparator VDDA VSSA ENB VBN INP INM OUTN

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
* Diode loads on both sides keep A and D at small swing, so neither the
* ramp nor VTH sees much kickback and only node B has to slew.

XM1   A     INP   TAIL  VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ weak inversion, 5 mV offset (1 sigma)
XM2   D     INM   TAIL  VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ matches XM1
XM3   A     A     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ load diode
XM4   D     D     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ matches XM3
XMT   TAIL  VBN   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=2 l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3  $ 5.4 uA tail at 25 C

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------

XM5   B     A     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ twice XM3
XM6   E     D     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ twice XM4
XM7   E     E     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8   B     E     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Low threshold, so B trips it early in its rise.
XM9   OUTN  B     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XM10  OUTN  B     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Parks B low while the bias is off, so the output reads INP below INM.
XOFF  B     ENB   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends comparator
