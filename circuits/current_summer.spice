* ----------------------------------------------------------------------------
* current_summer.spice  PTAT and CTAT current summer with trim DAC
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Steering cell
* ----------------------------------------------------------------------------
* The trim input is buffered here. The segment current goes either to SUM or
* to DUMP, which the replica cascode holds at the voltage of SUM, so the
* mirror units never switch off and see one drain voltage in both states.

.subckt summer_steer VDDA VSSA TRIM SEG SUM DUMP
XN1  TRIMB TRIM  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ input inverter
XP1  TRIMB TRIM  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ input inverter
XN2  TRIMQ TRIMB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ true-phase buffer
XP2  TRIMQ TRIMB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ true-phase buffer
XSS  SUM   TRIMB SEG  VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ few mV drop at 3 uA
XSD  DUMP  TRIMQ SEG  VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as XSS, same drop
.ends summer_steer

* ----------------------------------------------------------------------------
* Slope steering cell
* ----------------------------------------------------------------------------
* SLOPE high sends the PTAT segment to SUM and the CTAT segment to DUMP, low
* the other way round, so SUM always holds one of two currents that are
* nearly equal at 25 C.

.subckt summer_slope_steer VDDA VSSA SLOPE SEGP SEGC SUM DUMP
XN1  SLOPEB SLOPE  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ input inverter
XP1  SLOPEB SLOPE  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ input inverter
XN2  SLOPEQ SLOPEB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ true-phase buffer
XP2  SLOPEQ SLOPEB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ true-phase buffer
XPS  SUM    SLOPEB SEGP VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the DAC switches
XPD  DUMP   SLOPEQ SEGP VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as XPS
XCS  SUM    SLOPEQ SEGC VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as XPS
XCD  DUMP   SLOPEB SEGC VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as XPS
.ends summer_slope_steer

* ----------------------------------------------------------------------------
* Cascode gate switch
* ----------------------------------------------------------------------------
* PH high passes VCAS to the cascode gate; PH low ties the gate to VDDA.

.subckt summer_gate VDDA VSSA PH VCAS GATE
XN1  PHB   PH   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ phase inverter
XP1  PHB   PH   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ phase inverter
XTN  GATE  PH   VCAS VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ pass gate, VCAS near 0.8 V
XTP  GATE  PHB  VCAS VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ pass gate
XOF  GATE  PH   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ pulls gate off
.ends summer_gate

* ----------------------------------------------------------------------------
* current_summer
* ----------------------------------------------------------------------------

.subckt current_summer VDDA VSSA EN VBP VBPC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SLOPE0 SLOPE1 SLOPE2 SLOPE3
+ PH1 PH2 ISUM1 ISUM2

* fixed units, 64 of each kind
* Two units of each kind make room for the slope units, which add 3.75
* units at code 8.
XFP0 SUM VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=22 mult=22  $ 22 unit fingers
XFP1 SUM VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=21 mult=21  $ 21 unit fingers
XFP2 SUM VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=21 mult=21  $ 21 unit fingers
XFC0 SUM VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=22 mult=22  $ 22 unit fingers
XFC1 SUM VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=21 mult=21  $ 21 unit fingers
XFC2 SUM VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=21 mult=21  $ 21 unit fingers

* trim DAC, binary
* Each segment is a kit device with m and mult equal to its unit count. The
* kit scales the mismatch draw by 1/sqrt(mult), so a segment spreads like
* its units summed, and one device per segment keeps the whole circuit
* inside its CPU budget.
XDP0 SEG0 VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  mult=1   $ LSB
XDC0 SEG0 VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  mult=1   $ LSB
XDP1 SEG1 VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2  mult=2   $ 2 units
XDC1 SEG1 VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2  mult=2   $ 2 units
XDP2 SEG2 VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4  mult=4   $ 4 units
XDC2 SEG2 VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4  mult=4   $ 4 units
XDP3 SEG3 VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  mult=8   $ 8 units
XDC3 SEG3 VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  mult=8   $ 8 units
XDP4 SEG4 VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16  $ 16 units
XDC4 SEG4 VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16  $ 16 units
XDP5 SEG5 VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32  $ 32 units
XDC5 SEG5 VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32  $ 32 units

XW0  VDDA VSSA TRIM0 SEG0 SUM DUMP summer_steer
XW1  VDDA VSSA TRIM1 SEG1 SUM DUMP summer_steer
XW2  VDDA VSSA TRIM2 SEG2 SUM DUMP summer_steer
XW3  VDDA VSSA TRIM3 SEG3 SUM DUMP summer_steer
XW4  VDDA VSSA TRIM4 SEG4 SUM DUMP summer_steer
XW5  VDDA VSSA TRIM5 SEG5 SUM DUMP summer_steer

* slope trim, binary
* A slope unit is a quarter of a unit: two devices of twice the unit's
* length in series. The upper device of each kind is shared by the kind's
* four segments, 15 slope units in parallel, and each segment's lower
* device, 2^k of them in parallel, takes its binary share of that current,
* as every segment's drain sits at SUM or at DUMP, which the replica holds
* together. Moving one slope unit from CTAT to PTAT tilts f by about 0.12%
* from -40 C to 125 C at trim code 32. At 16 um the devices fall in the
* kit's next length bin from the 8 um units; the slope bench measures the
* step at every corner. Four 8 um devices in series for each segment, in
* the unit's own bin, gave a step about 0.002 percentage points smaller
* but took 32 devices where these take 10: with them every whole-circuit
* transient ran about a third longer than before the slope trim, with
* these about a quarter longer.
XSPT SPT  VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15 mult=15  $ shared upper half, 15 slope units
XSP0 SP0  VBP  SPT  VDDA sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  mult=1   $ LSB
XSP1 SP1  VBP  SPT  VDDA sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2  mult=2   $ 2 slope units
XSP2 SP2  VBP  SPT  VDDA sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4  mult=4   $ 4 slope units
XSP3 SP3  VBP  SPT  VDDA sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  mult=8   $ 8 slope units
XSCT SCT  VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15 mult=15  $ shared upper half, 15 slope units
XSC0 SC0  VBPC SCT  VDDA sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  mult=1   $ LSB
XSC1 SC1  VBPC SCT  VDDA sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2  mult=2   $ 2 slope units
XSC2 SC2  VBPC SCT  VDDA sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4  mult=4   $ 4 slope units
XSC3 SC3  VBPC SCT  VDDA sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  mult=8   $ 8 slope units

XS0  VDDA VSSA SLOPE0 SP0 SC0 SUM DUMP summer_slope_steer
XS1  VDDA VSSA SLOPE1 SP1 SC1 SUM DUMP summer_slope_steer
XS2  VDDA VSSA SLOPE2 SP2 SC2 SUM DUMP summer_slope_steer
XS3  VDDA VSSA SLOPE3 SP3 SC3 SUM DUMP summer_slope_steer

* cascode bias
* Each phase change dumps a cascode gate's charge onto VCAS, so VCAS is
* held by 2 pF to VDDA and a 2 uA diode to keep the kick near 20 mV.
* The cascodes sit in wells of their own, tied to their sources, so their
* threshold has no body effect and tracks the diode's. The units' drain
* headroom (VSG of XBD less VSG of XC1) then follows the overdrives and stays
* between 0.23 V (ss, -40 C) and 0.48 V (ff, 125 C) at 1.62 V. With the
* wells on VDDA it fell to 0.16 V at ss and -40 C, where the units left
* saturation and I_SUM moved with the supply.
XBP  NB   VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=37 mult=37  $ 2 uA, PTAT
XBN  NB   NB   NS   VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sink mirror input
XBM  VCAS NB   NS   VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sink mirror output
XBE  NS   EN   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ enable, tiny drop
XBD  VCAS VCAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak diode sets VDDA-VCAS above cascode VSG
XBC  VCAS VDDA           sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF, absorbs gate charge

* output cascodes, switched by the core phases
XG1  VDDA VSSA PH1 VCAS G1 summer_gate
XG2  VDDA VSSA PH2 VCAS G2 summer_gate
XC1  ISUM1 G1   SUM  SUM  sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ own well on SUM, low VSG at 13 uA
XC2  ISUM2 G2   SUM  SUM  sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches XC1
XCD  VSSA  VCAS DUMP DUMP sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ replica in its own well, mid-code dump density

.ends current_summer
