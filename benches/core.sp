DENRO relaxation core at a fixed charging current
* ----------------------------------------------------------------------------
* core.sp  relax_core alone, fed from kit mirrors and a divider
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------

VSUP  vsup   0      {vdd}
RSUP  vsup   vdda   1
VEN   en_src 0      {vdd}
REN   en_src en     1k

* ----------------------------------------------------------------------------
* Comparator bias
* ----------------------------------------------------------------------------
* A PTAT sink into 39 mirror units gives VBP as the bandgap does, so the
* comparator tails follow temperature as in the whole circuit. The pull-up
* takes VBP to VDDA at EN low, as the bandgap's output stage does.

BPTAT vbp    0      i = 2u*(temper + 273.15)/298.15
XVBP  vbp    vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=1    l=8    m=39 mult=39 ad=0.29 as=0.29 pd=2.58  ps=2.58
XVBPU vbp    en     vdda   vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.5               ad=0.29 as=0.29 pd=2.58  ps=2.58
CVBP  vbp    vdda   2p                                                                                         $ summer and CTAT gate lines
CWVBP vbp    0      60f

* ----------------------------------------------------------------------------
* Threshold
* ----------------------------------------------------------------------------
* The bandgap's divider and decoupling on a fixed 0.99 V, so VTH keeps its
* source impedance of about 190 kohm.

VBG   vbg    0      0.99
XRA   vbg    vth    0            sky130_fd_pr__res_high_po  w=0.5  l=350
XRB   vth    0      0            sky130_fd_pr__res_high_po  w=0.5  l=1480
XCT   vth    0                   sky130_fd_pr__cap_mim_m3_1 w=34   l=34
CWVTH vth    0      30f

* ----------------------------------------------------------------------------
* Charging current
* ----------------------------------------------------------------------------
* A 10 uA reference is mirrored into one node and steered to the ramps by
* cascodes whose gates are switched by PH1 and PH2, as in the summer.

.subckt bench_gate VDDA VSSA PH VCAS GATE
XN1   PHB    PH     VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15              ad=0.12 as=0.12 pd=1.42  ps=1.42
XP1   PHB    PH     VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15              ad=0.24 as=0.24 pd=2.26  ps=2.26
XTN   GATE   PH     VCAS   VSSA  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15              ad=0.24 as=0.24 pd=2.26  ps=2.26
XTP   GATE   PHB    VCAS   VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15              ad=0.24 as=0.24 pd=2.26  ps=2.26
XOF   GATE   PH     VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15              ad=0.24 as=0.24 pd=2.26  ps=2.26
.ends bench_gate

IREF  nref   0      10u
XREF  nref   nref   vdda   vdda  sky130_fd_pr__pfet_01v8 w=10   l=2    m=4  mult=4  ad=2.9  as=2.9  pd=20.58 ps=20.58
XOUT  sum    nref   vdda   vdda  sky130_fd_pr__pfet_01v8 w=10   l=2    m=4  mult=4  ad=2.9  as=2.9  pd=20.58 ps=20.58

* VCAS sits a cascode's VSG and 0.25 V below VDDA at every corner, which
* leaves the mirror output saturated at 1.62 V and -40 C.
ICAS  vcas   0      10u
XCASD cas    cas    vdda   vdda  sky130_fd_pr__pfet_01v8 w=8    l=0.5               ad=2.32 as=2.32 pd=16.58 ps=16.58
RCAS  cas    vcas   25k
CCAS  vcas   vdda   2p

XG1   vdda   0      ph1    vcas  g1     bench_gate
XG2   vdda   0      ph2    vcas  g2     bench_gate
XCS1  cs1    g1     sum    vdda  sky130_fd_pr__pfet_01v8 w=8    l=0.5               ad=2.32 as=2.32 pd=16.58 ps=16.58
XCS2  cs2    g2     sum    vdda  sky130_fd_pr__pfet_01v8 w=8    l=0.5               ad=2.32 as=2.32 pd=16.58 ps=16.58

* ammeters of the charging current
VM1   cs1    isum1  0
VM2   cs2    isum2  0

* ----------------------------------------------------------------------------
* Core and load
* ----------------------------------------------------------------------------

XDUT  vdda   0      en     vbp   vth    isum1  isum2  ph1  ph2  clk_out  relax_core
CLOAD clk_out 0     0.2p
CWIS1 isum1  0      12f
CWIS2 isum2  0      12f
CWPH1 ph1    0      15f
CWPH2 ph2    0      15f

* The running core has no operating point with a resolved latch, so the
* latch and both ramps are held during the operating point and let go at 0.
.ic v(xdut.q1)={vdd} v(xdut.q2)=0 v(isum1)=0 v(isum2)=0

.control
set num_threads=1
tran 0.2n 3u 0 1n
wrdata core_nodes.txt v(clk_out) v(isum1) v(isum2) v(vth) i(vm1) i(vm2)
rusage totaltime
.endc
.end
