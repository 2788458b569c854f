DENRO model fit, relax_core charged from a bench source
* ----------------------------------------------------------------------------
* core.sp  relax_core on the real bias at set charging currents
* ----------------------------------------------------------------------------
* The bandgap gives VBP and VTH, and ctat_bias and a current_summer load
* their gate lines and the phase lines as in the macro. The summer's own
* output is held at the ramp's mid voltage and takes no part in the timing.
* The ramps are charged by a bench copy of the summer's output stage, fed
* from a bench reference, so the charging current can be set freely.

.include @HEADER@
.include @NETLIST@
@LEVELS@

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------

VSUP  vsup   0      {vdd}
RSUP  vsup   vdda   1
VEN   en_src 0      {vdd}
REN   en_src en     1k
VTRM  trim   0      0

* slope pins at the nominal code 8
VSLOPE s_high 0    {vdd}
RS0   0      s0    1k
RS1   0      s1    1k
RS2   0      s2    1k
RS3   s_high s3    1k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

XBG   vdda 0 en vbp vth bandgap
XCT   vdda 0 en vbp vbpc ctat_bias
XCV   vdda 0 en vbp vbpc vth vth curvature
XSUM  vdda 0 en vbp vbpc trim trim trim trim trim trim s0 s1 s2 s3 ph1 ph2 held1 held2 current_summer
XCORE vdda 0 en vbp vth isum1 isum2 ph1 ph2 clk_out relax_core
CLOAD clk_out 0 0.2p

VHLD1 held1  0      @MID@
VHLD2 held2  0      @MID@

* wire loads of the top level
@LOADS@

* ----------------------------------------------------------------------------
* Bench charging source
* ----------------------------------------------------------------------------
* A copy of the summer's output stage: one mirror output of summer units,
* the cascode bias from VBP, and two switched cascodes in wells of their own.

.subckt model_gate VDDA VSSA PH VCAS GATE
XN1   PHB    PH     VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1   PHB    PH     VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTN   GATE   PH     VCAS   VSSA  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTP   GATE   PHB    VCAS   VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XOF   GATE   PH     VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends model_gate

* The charging copy and the probe copy below must carry the same current, so
* the kit's mismatch switch is held off inside them: its parameter is looked
* up in the enclosing subcircuit first, so a seeded run varies the macro's
* blocks and leaves the bench source at its nominal devices.
.subckt model_source VDDA VSSA EN VBP NG PH1 PH2 OUT1 OUT2 params: MC_MM_SWITCH=0
XOUT  SUM    NG     VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58  ps=2.58  m=160 mult=160
XBP   NB     VBP    VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58  ps=2.58  m=37  mult=37
XBN   NB     NB     NS     VSSA  sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58 as=0.58 pd=4.58  ps=4.58
XBM   VCAS   NB     NS     VSSA  sky130_fd_pr__nfet_01v8 w=2    l=4    ad=0.58 as=0.58 pd=4.58  ps=4.58
XBE   NS     EN     VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XBD   VCAS   VCAS   VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=1    l=4    ad=0.29 as=0.29 pd=2.58  ps=2.58
XBC   VCAS   VDDA                sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XG1   VDDA   VSSA   PH1    VCAS  G1     model_gate
XG2   VDDA   VSSA   PH2    VCAS  G2     model_gate
XC1   OUT1   G1     SUM    SUM   sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58
XC2   OUT2   G2     SUM    SUM   sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends model_source

* reference, 160 units as in the output
IREF  ng     0      10u
XREF  ng     ng     vdda   vdda  sky130_fd_pr__pfet_01v8 w=1    l=8    ad=0.29 as=0.29 pd=2.58  ps=2.58  m=160 mult=160

XSRC  vdda   0      en     vbp   ng     ph1    ph2    isum1  isum2  model_source

* A second copy, held at the mid voltage with its first cascode on, reads
* the current as the summer's DC sweep does.
VPRB1 prb_ph1 0     {vdd}
VPRB2 prb_ph2 0     0
XPRB  vdda   0      en     vbp   ng     prb_ph1 prb_ph2 prb1  prb2   model_source
VPRO1 prb1   0      @MID@
VPRO2 prb2   0      @MID@

* The running core has no operating point with a resolved latch, so the
* latch and both ramps are held during the operating point and let go at 0.
.ic v(xcore.q1)={vdd} v(xcore.q2)=0 v(isum1)=0 v(isum2)=0

.control
set num_threads=1
save v(clk_out) v(vth) vpro1#branch
@RUNS@
.endc
.end
