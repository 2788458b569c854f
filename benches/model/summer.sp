DENRO model fit, summed current and threshold at DC
* ----------------------------------------------------------------------------
* summer.sp  I_SUM and VTH against code, slope, temperature and supply
* ----------------------------------------------------------------------------
* Operating points of the real bandgap, ctat_bias and current_summer with
* ISUM1 held at the ramp's mid voltage and its phase on, as in the dac
* bench. relax_core loads VBP and VTH with its first ramp held above VTH
* and its second discharged, so that its latch has a single DC state. With
* both ramps discharged, two points at -40 C at ff_hot found no operating
* point under any solver setting but the transient one.

.include @HEADER@
.include @NETLIST@
@LEVELS@

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------

VSUP  vdda  0     {vdd}
VEN   en    0     {vdd}
VPH1  ph1   0     {vdd}
VPH2  ph2   0     0
VCODE code  0     0

* code to trim pins
BT0   t0    0     v = {vdd}*(floor(v(code)+0.5)     - 2*floor(floor(v(code)+0.5)/2))
BT1   t1    0     v = {vdd}*(floor((v(code)+0.5)/2)  - 2*floor(floor((v(code)+0.5)/2)/2))
BT2   t2    0     v = {vdd}*(floor((v(code)+0.5)/4)  - 2*floor(floor((v(code)+0.5)/4)/2))
BT3   t3    0     v = {vdd}*(floor((v(code)+0.5)/8)  - 2*floor(floor((v(code)+0.5)/8)/2))
BT4   t4    0     v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor(floor((v(code)+0.5)/16)/2))
BT5   t5    0     v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor(floor((v(code)+0.5)/32)/2))

VIS1  isum1 0     @MID@
VIS2  isum2 0     @MID@

* code to slope pins, through the pins' source resistance
VSLOPE slope 0     8
BS0   s0_src 0    v = {vdd}*(floor(v(slope)+0.5)     - 2*floor(floor(v(slope)+0.5)/2))
BS1   s1_src 0    v = {vdd}*(floor((v(slope)+0.5)/2)  - 2*floor(floor((v(slope)+0.5)/2)/2))
BS2   s2_src 0    v = {vdd}*(floor((v(slope)+0.5)/4)  - 2*floor(floor((v(slope)+0.5)/4)/2))
BS3   s3_src 0    v = {vdd}*(floor((v(slope)+0.5)/8)  - 2*floor(floor((v(slope)+0.5)/8)/2))
RS0   s0_src s0   1k
RS1   s1_src s1   1k
RS2   s2_src s2   1k
RS3   s3_src s3   1k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

XBG   vdda 0 en vbp vth  bandgap
XCT   vdda 0 en vbp vbpc ctat_bias
XCV   vdda 0 en vbp vbpc vth vth curvature
XSUM  vdda 0 en vbp vbpc t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 ph1 ph2 isum1 isum2 current_summer
XCORE vdda 0 en vbp vth core_ramp1 core_ramp2 core_ph1 core_ph2 core_clk relax_core
VCR1  core_ramp1 0 1.2
VCR2  core_ramp2 0 0
CPH1  core_ph1 0 15f
CPH2  core_ph2 0 15f
CCLK  core_clk 0 0.2p

* one ramp capacitor of the core alone, for C_eff/C
VCM   cm    0     dc 0 ac 1
@MIM@

* Every operating point is solved from scratch under the sign-off's
* compatibility mode. The bench's nodeset near the bias loops' values reaches
* most points. A point that falls back on the transient operating point, or
* lands on a false one, is solved again alone with other solver settings.
@SOLVER@

.control
set num_threads=1
@RUNS@
.endc
.end
