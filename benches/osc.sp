DENRO free-running frequency and duty cycle
* ----------------------------------------------------------------------------
* osc.sp  Whole circuit at codes 32, 0 and 63 from .ic
* ----------------------------------------------------------------------------

.include ../circuits/denro.spice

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

* The sign-off's mismatch switch, 1 in a seeded sample
VMM   mismatch 0   {MC_MM_SWITCH}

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
save v(clk_out) v(mismatch) v(xdut.xcore.q1) v(xdut.xcore.sw1) v(xdut.xcore.sw2) v(xdut.isum1) v(xdut.isum2)
save v(xdut.xbg.xcore.su) v(xdut.xct.xota.su)

tran 0.2n 2.5u 0 1n
wrdata osc_code32.txt v(clk_out)
meas tran first_toggle when v(xdut.xcore.q1)=0.9 fall=1
let first_toggle_ns = 1e9*first_toggle
echo "first_toggle_ns = $&first_toggle_ns"
* Each capacitor's voltage 1 ns after its reset opens, at the third release
* of each, shows whether the finished capacitor shares charge with the next.
meas tran rel1 when v(xdut.xcore.sw1)=0.9 fall=3
meas tran rel2 when v(xdut.xcore.sw2)=0.9 fall=3
let at1 = rel1 + 1e-9
let at2 = rel2 + 1e-9
meas tran c1_rel find v(xdut.isum1) at=$&at1
meas tran c2_rel find v(xdut.isum2) at=$&at2
let c1_rel_mv = 1e3*c1_rel
let c2_rel_mv = 1e3*c2_rel
echo "release_c1_mv = $&c1_rel_mv"
echo "release_c2_mv = $&c2_rel_mv"

* Start-up nodes of the bandgap and ctat_bias, which must stay low once
* the bias has settled, or the start-up devices keep pulling on VBP.
meas tran bg_su_max max v(xdut.xbg.xcore.su) from=1u to=2.5u
meas tran ct_su_max max v(xdut.xct.xota.su) from=1u to=2.5u
let bg_su_max_mv = 1e3*bg_su_max
let ct_su_max_mv = 1e3*ct_su_max
echo "bg_su_max_mv = $&bg_su_max_mv"
echo "ct_su_max_mv = $&ct_su_max_mv"

* The trim's reach at codes 0 and 63. A mismatch sample feeds only the duty
* row at code 32, so it skips these two records, which are 60% of the run.
let sample = v(mismatch)[0]
if sample < 0.5
  echo "codes_0_63 = 1"
  alter vcode dc = 0
  tran 0.2n 2u 0 1n
  wrdata osc_code0.txt v(clk_out)
  alter vcode dc = 63
  tran 0.2n 2u 0 1n
  wrdata osc_code63.txt v(clk_out)
else
  echo "codes_0_63 = 0"
end

rusage totaltime
.endc
.end
