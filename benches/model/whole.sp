DENRO model check, whole circuit at set codes
* ----------------------------------------------------------------------------
* whole.sp  Whole circuit from .ic at the codes the model is checked at
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @TOP@

* ----------------------------------------------------------------------------
* Supply, enable and trim pins
* ----------------------------------------------------------------------------

VSUP  vsup   0     {vdd}
RSUP  vsup   vdda  1
VEN   en_src 0     {vdd}
REN   en_src en    1k
VCODE code   0     32

BT0   t0_src 0     v = {vdd}*(floor(v(code)+0.5)     - 2*floor(floor(v(code)+0.5)/2))
BT1   t1_src 0     v = {vdd}*(floor((v(code)+0.5)/2)  - 2*floor(floor((v(code)+0.5)/2)/2))
BT2   t2_src 0     v = {vdd}*(floor((v(code)+0.5)/4)  - 2*floor(floor((v(code)+0.5)/4)/2))
BT3   t3_src 0     v = {vdd}*(floor((v(code)+0.5)/8)  - 2*floor(floor((v(code)+0.5)/8)/2))
BT4   t4_src 0     v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor(floor((v(code)+0.5)/16)/2))
BT5   t5_src 0     v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor(floor((v(code)+0.5)/32)/2))
RT0   t0_src t0    1k
RT1   t1_src t1    1k
RT2   t2_src t2    1k
RT3   t3_src t3    1k
RT4   t4_src t4    1k
RT5   t5_src t5    1k

* slope pins at the nominal code 8
VSLOPE s_high 0    {vdd}
RS0   0      s0    1k
RS1   0      s1    1k
RS2   0      s2    1k
RS3   s_high s3    1k

* ----------------------------------------------------------------------------
* Macro and load
* ----------------------------------------------------------------------------

XDUT  vdda 0 en t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 clk_out denro
CLOAD clk_out 0 0.2p

* The running core has no operating point with a resolved latch, so the
* latch and both ramps are held during the operating point and let go at 0.
.ic v(xdut.xcore.q1)={vdd} v(xdut.xcore.q2)=0 v(xdut.isum1)=0 v(xdut.isum2)=0

.control
set num_threads=1
save v(clk_out)
@RUNS@
.endc
.end
