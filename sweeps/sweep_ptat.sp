DENRO bandgap PTAT current against temperature
* ----------------------------------------------------------------------------
* sweep_ptat.sp  I_PTAT from -40 C to 125 C, for mismatch samples
* ----------------------------------------------------------------------------

* I_PTAT is read from a bench copy of the core's 39-unit mirror on VBP, its
* drain held at the core's 0.7 V, because the drawn R1 is a string whose
* extracted devices carry no schematic names. An amplifier offset adds a
* constant to VT*ln(8), so it shows as a change of the hot-to-cold ratio.
* The loads are those of the whole circuit at code 32, as in sweep_isum.sp.

.include ../circuits/bandgap.spice
.include ../circuits/ctat_bias.spice

VSUP  vdda  0     {vdd}
VEN   en    0     {vdd}
VPH1  ph1   0     {vdd}
VPH2  ph2   0     0
VT0   t0    0     0
VT1   t1    0     0
VT2   t2    0     0
VT3   t3    0     0
VT4   t4    0     0
VT5   t5    0     {vdd}
VIS1  isum1 0     0.4
VIS2  isum2 0     0.4
* slope pins at the nominal code 8
VSLOPE s_high 0    {vdd}
RS0   0      s0    1k
RS1   0      s1    1k
RS2   0      s2    1k
RS3   s_high s3    1k

XBG   vdda 0 en vbp vth  bandgap
XCT   vdda 0 en vbp vbpc ctat_bias
XSUM  vdda 0 en vbp vbpc t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 ph1 ph2 isum1 isum2 current_summer
XCORE vdda 0 en vbp vth core_ramp1 core_ramp2 core_ph1 core_ph2 core_clk relax_core
XIPT  ipt  vbp  vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 m=39 mult=39 ad=0.29 as=0.29 pd=2.58 ps=2.58
VIPT  ipt  0    0.7
VCR1  core_ramp1 0 0
VCR2  core_ramp2 0 0
CPH1  core_ph1 0 15f
CPH2  core_ph2 0 15f
CCLK  core_clk 0 0.2p

* Loop nodes started near their tt values, as in the dac bench, because
* sign-off's ngspice solves every point of a DC sweep from scratch.
.options gminsteps=2
.nodeset v(vbp)=0.750 v(vbpc)=0.757 v(xbg.va)=0.701 v(xbg.vb)=0.701
+        v(xbg.xamp.v1)=0.722 v(xbg.xamp.d1)=0.725
+        v(xct.x)=0.684 v(xct.veb)=0.682 v(xct.xota.d1)=0.681

.control
set num_threads=1
save vipt#branch v(xbg.va) v(xbg.vb) vis1#branch
dc temp -40 125 5
let iptat_ua = 1e6*abs(vipt#branch)
let offset_mv = 1e3*(v(xbg.va) - v(xbg.vb))
let hot_cold  = iptat_ua[33]/iptat_ua[0]
let iptat_25  = iptat_ua[13]
let offset_25 = offset_mv[13]
let isum_hot_cold = vis1#branch[33]/vis1#branch[0]
echo "iptat_ua = $&iptat_25"
echo "iptat_hot_cold = $&hot_cold"
echo "va_vb_mv = $&offset_25"
echo "isum_hot_cold = $&isum_hot_cold"
wrdata sweep_ptat.txt iptat_ua offset_mv
.endc
.end
