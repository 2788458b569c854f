DENRO period jitter estimate from small-signal noise
* ----------------------------------------------------------------------------
* jitter.sp  Noise of I_SUM, VTH and the comparator input at code 32
* ----------------------------------------------------------------------------

.include ../circuits/bandgap.spice
.include ../circuits/ctat_bias.spice
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the jitter is estimated from three .noise runs at the
* operating point of the ramp's crossing. jitter_post.py integrates them.

* ----------------------------------------------------------------------------
* Resistor noise check
* ----------------------------------------------------------------------------
* One res_high_po of the bandgap's R1 size, fed 1 uA, so that the post
* script can compare its noise with 4kTR.

IRN   0     rnode dc 1u ac 1
XRN   rnode 0 0   sky130_fd_pr__res_high_po w=1 l=84

* ----------------------------------------------------------------------------
* Bias chain and summer at code 32, ramp held at VTH
* ----------------------------------------------------------------------------

VSUP  vdda  0     dc {vdd} ac 1
VEN   en    0     {vdd}
VPH1  ph1   0     {vdd}
VPH2  ph2   0     0
VT0   t0    0     0
VT1   t1    0     0
VT2   t2    0     0
VT3   t3    0     0
VT4   t4    0     0
VT5   t5    0     {vdd}
VSLOPE s_high 0    {vdd}
RS0   0      s0    1k
RS1   0      s1    1k
RS2   0      s2    1k
RS3   s_high s3    1k
EIS1  isum1_set 0 vth 0 1
VIS1  isum1 isum1_set 0
VIS2  isum2 0     0.4

XBG   vdda 0 en vbp vth  bandgap
XCT   vdda 0 en vbp vbpc ctat_bias
XCV   vdda 0 en vbp vbpc vth vth curvature
XSUM  vdda 0 en vbp vbpc t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 ph1 ph2 isum1 isum2 current_summer
XCORE vdda 0 en vbp vth core_ramp1 core_ramp2 core_ph1 core_ph2 core_clk relax_core
VCR1  core_ramp1 0 0
VCR2  core_ramp2 0 0
CPH1  core_ph1 0 15f
CPH2  core_ph2 0 15f
CCLK  core_clk 0 0.2p

* Summed current as a voltage, 1 V per A
HIS   iout  0     VIS1 1

* ----------------------------------------------------------------------------
* Comparator at its trip point
* ----------------------------------------------------------------------------
* A copy of the core's comparator with the core's bias devices, both inputs
* on VTH. Node B, the second stage's output, sets its bandwidth, so the post
* script takes the input-referred noise as B's noise over its gain squared.

XPB   vbn   vbp   vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB   vbn   vbn   0    0    sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
VENB  enb   0     0
VINP  cinp  vth   dc 0 ac 1
XCMP  vdda 0 enb vbn cinp vth coutn comparator

.options gminsteps=2
.nodeset v(vbp)=0.750 v(vbpc)=0.757 v(xbg.va)=0.701 v(xbg.vb)=0.701
+        v(xbg.xamp.v1)=0.722 v(xbg.xamp.d1)=0.725
+        v(xct.x)=0.684 v(xct.veb)=0.682 v(xct.xota.d1)=0.681

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let isum_ua = 1e6*i(vis1)
let r_kohm  = 1e3*v(rnode)
let vth_v   = v(vth)
echo "isum_ua = $&isum_ua"
echo "vth_v = $&vth_v"
echo "r_check_kohm = $&r_kohm"

noise v(rnode) irn dec 5 1k 10k
setplot noise1
wrdata jitter_res.txt onoise_spectrum

* Each noise run leaves a spectrum plot and an integral plot.
noise v(iout) vsup dec 20 100 1g
setplot noise3
wrdata jitter_isum.txt onoise_spectrum

noise v(vth) vsup dec 20 100 1g
setplot noise5
wrdata jitter_vth.txt onoise_spectrum

noise v(xcmp.b) vinp dec 20 100 1g
setplot noise7
wrdata jitter_comp.txt onoise_spectrum inoise_spectrum
.endc
.end
