* ----------------------------------------------------------------------------
* relax_core.spice  Ping-pong relaxation core with switch sequencer
* ----------------------------------------------------------------------------

.include "comparator.spice"
.include "sr_latch.spice"

* ----------------------------------------------------------------------------
* Logic gates
* ----------------------------------------------------------------------------

.subckt core_inv VDDA VSSA A Y
XN   Y   A   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP   Y   A   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends core_inv

.subckt core_inv2 VDDA VSSA A Y
XN   Y   A   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP   Y   A   VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
.ends core_inv2

.subckt core_nand2 VDDA VSSA A B Y
XNA  Y   A   NM   VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB  NM  B   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPA  Y   A   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB  Y   B   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends core_nand2

* NAND2 with a strong pull-up from A, for the edge that sets Q2
.subckt core_nand2_set VDDA VSSA A B Y
XNA  Y   A   NM   VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB  NM  B   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPA  Y   A   VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XPB  Y   B   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends core_nand2_set

* NAND3 with a strong pull-up from B, for the edge that sets Q1
.subckt core_nand3_set VDDA VSSA A B C Y
XNA  Y   A   NA   VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
XNB  NA  B   NB   VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
XNC  NB  C   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
XPA  Y   A   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB  Y   B   VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XPC  Y   C   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends core_nand3_set

* Y = NOT(A1*A2 + B)
.subckt core_aoi21 VDDA VSSA A1 A2 B Y
XNA  Y   A1  NM   VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNC  NM  A2  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB  Y   B   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA  PM  A1  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XPC  PM  A2  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XPB  Y   B   PM   VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends core_aoi21

* Y = NOT((A1 + A2)*B), with a small pull-up, since the reset it closes has
* most of a half period to discharge its capacitor
.subckt core_oai21 VDDA VSSA A1 A2 B Y
XNA  Y   A1  NM   VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
XNC  Y   A2  NM   VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
XNB  NM  B   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
XPA  PM  A1  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPC  Y   A2  PM   VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB  Y   B   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends core_oai21

* Y = NOT(A1*A2 + B1*B2), sized to drive a phase line. The pull-ups from A1
* and B1 raise it, and those from A2 and B2 act only in the hold.
.subckt core_aoi22 VDDA VSSA A1 A2 B1 B2 Y
XNA  Y   A1  NA   VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
XNC  NA  A2  VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
XNB  Y   B1  NB   VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
XND  NB  B2  VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
XPA  PM  A1  VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3  ps=7.3
XPC  PM  A2  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB  Y   B1  PM   VDDA sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3  ps=7.3
XPD  Y   B2  PM   VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends core_aoi22

* ----------------------------------------------------------------------------
* relax_core
* ----------------------------------------------------------------------------

.subckt relax_core VDDA VSSA EN VBP VTH ISUM1 ISUM2 PH1 PH2 CLK_OUT

XIEN  VDDA VSSA EN ENB core_inv

* timing capacitors, top plate on the ramp
* C1 and C2 are four equal MIM units each, drawn in common centroid.
XC1A  ISUM1   VSSA             sky130_fd_pr__cap_mim_m3_1 w=12.33 l=12.33                                   $ 1.22 pF in four units, codes centred
XC1B  ISUM1   VSSA             sky130_fd_pr__cap_mim_m3_1 w=12.33 l=12.33
XC1C  ISUM1   VSSA             sky130_fd_pr__cap_mim_m3_1 w=12.33 l=12.33
XC1D  ISUM1   VSSA             sky130_fd_pr__cap_mim_m3_1 w=12.33 l=12.33
XC2A  ISUM2   VSSA             sky130_fd_pr__cap_mim_m3_1 w=12.33 l=12.33                                   $ matches C1
XC2B  ISUM2   VSSA             sky130_fd_pr__cap_mim_m3_1 w=12.33 l=12.33
XC2C  ISUM2   VSSA             sky130_fd_pr__cap_mim_m3_1 w=12.33 l=12.33
XC2D  ISUM2   VSSA             sky130_fd_pr__cap_mim_m3_1 w=12.33 l=12.33
XR1   ISUM1   SW1   VSSA VSSA  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58       $ empties 1.3 pF in a few ns
XR2   ISUM2   SW2   VSSA VSSA  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58       $ matches XR1

* comparator bias, PTAT from VBP
XPB   VBN     VBP   VDDA VDDA  sky130_fd_pr__pfet_01v8 w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58      $ 1.8 uA at 25 C, 33 units
XNB   VBN     VBN   VSSA VSSA  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58       $ unit of the comparator tails
XNOFF VBN     ENB   VSSA VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42

* comparators
XCMP1 VDDA VSSA ENB VBN ISUM1 VTH C1N comparator
XCMP2 VDDA VSSA ENB VBN ISUM2 VTH C2N comparator
XIC1  VDDA VSSA C1N C1 core_inv
XIC2  VDDA VSSA C2N C2 core_inv

* ----------------------------------------------------------------------------
* Enable and lock-up guard
* ----------------------------------------------------------------------------
* H is set while EN is low or both comparators are asserted, and is cleared
* only once EN is high and both comparators have cleared. While H is high
* both capacitors are held at ground and the latch is released in its C1
* state.

XGS   VDDA VSSA C1 C2 ENB GSN core_aoi21
XGR   VDDA VSSA C1N C2N GRN core_nand2
XGL   VDDA VSSA GSN GRN H HB sr_latch
XIH   VDDA VSSA H HN core_inv
XIHD1 VDDA VSSA HN HX core_inv
XIHD2 VDDA VSSA HX HD core_inv

* ----------------------------------------------------------------------------
* Phase latch
* ----------------------------------------------------------------------------
* Q1 high charges C1. A testbench puts its .ic on Q1, Q2, ISUM1 and ISUM2,
* because no operating point of the running core has a resolved latch.
* The comparator outputs set the latch directly, with no inverter or gating
* NAND between, because every gate on this edge adds a delay that shrinks
* with VDDA and so moves the frequency with the supply.
* HN alone forces the hold state. It sets Q1, and Q2 follows C1N, which is
* high once C1 is discharged or its comparator parked, so H never falls
* with Q2 high.

XL2   VDDA VSSA C1N Q1 Q2 core_nand2_set
XL1   VDDA VSSA Q2 C2N HN Q1 core_nand3_set
XIQ1  VDDA VSSA Q1 Q1N core_inv2
XIQ2  VDDA VSSA Q2 Q2N core_inv2

* ----------------------------------------------------------------------------
* Switch sequencer
* ----------------------------------------------------------------------------
* Each step waits for the one before it, so the order holds at any corner:
* next reset opens, next phase rises, finished phase falls, its reset closes.
* HD lags HN by two gates to keep PH1 from dipping as the hold is released.

XSW1  VDDA VSSA Q1 PH1 HN SW1 core_oai21
XSW2  VDDA VSSA Q2 PH2 HN SW2 core_oai21
XPH1  VDDA VSSA SW1 HD Q1N PH2 PH1 core_aoi22
XPH2  VDDA VSSA SW2 HD Q2N PH1 PH2 core_aoi22

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
* XBD loads Q2N as XB1 loads Q1N, so both latch edges see the same delay.

XB1N  CKA     Q1N   VSSA VSSA  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26
XB1P  CKA     Q1N   VDDA VDDA  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94
XB2N  CLK_OUT CKA   VSSA VSSA  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58       $ 0.2 pF in about 1 ns
XB2P  CLK_OUT CKA   VDDA VDDA  sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ 0.2 pF in about 1 ns
XBDN  CKD     Q2N   VSSA VSSA  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26
XBDP  CKD     Q2N   VDDA VDDA  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94  ps=3.94

.ends relax_core
