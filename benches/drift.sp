DENRO frequency drift over temperature and supply
* ----------------------------------------------------------------------------
* drift.sp  Trimmed frequency from -40 C to 125 C and 1.62 V to 1.98 V
* ----------------------------------------------------------------------------
* The trim code comes from codes 0 and 63 at 25 C and 1.8 V, by linearity of
* the summed current in the code, and a check run at that code gives the
* trimmed frequency. The process corner stays as the sign-off tool set it.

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

* code from the two ends, at 25 C and 1.8 V
* Results go into shell variables, since each analysis starts a new plot.
* Code 63 runs first, and sets the length of the code-0 record. Code 0 runs
* about 1.95 times slower (66 against 129 units), and its fourth rising edge
* comes within 4.5 periods of the start, so the record is 9.5 periods of
* code 63, and never shorter than 2.2 us.
alterparam vdd = 1.8
reset
option temp = 25
alter vcode dc = 63
tran 0.2n 1.6u 0 1n
meas tran period63 trig v(clk_out) val=0.9 rise=2 targ v(clk_out) val=0.9 rise=4
set period_code63 = "$&period63"
let record0 = 9.5*period63/2
if record0 < 2.2e-6
  let record0 = 2.2e-6
end
set record_code0 = "$&record0"
alter vcode dc = 0
tran 0.2n $record_code0 0 1n
meas tran period0 trig v(clk_out) val=0.9 rise=2 targ v(clk_out) val=0.9 rise=4
let f0  = 2/period0
let f63 = 2/$period_code63
let code = floor(63*(4e6 - f0)/(f63 - f0) + 0.5)
if code < 0
  let code = 0
end
if code > 63
  let code = 63
end
echo "code = $&code"
set trim_code = "$&code"

* check run at the trim point
alter vcode dc = $trim_code
tran 0.2n 2.1u 0 1n
wrdata drift_trim.txt v(clk_out)

* corners of temperature and supply
* The corrected curve turns near -10 C and 95 C, inside the range, and f
* peaks near 1.8 V, so every temperature keeps all three supplies.
foreach temperature -40 -10 95 125
  foreach supply 1.62 1.8 1.98
    alterparam vdd = $supply
    reset
    option temp = $temperature
    alter vcode dc = $trim_code
    tran 0.2n 2.1u 0 1n
    wrdata drift_{$temperature}_{$supply}.txt v(clk_out)
  end
end
foreach supply 1.62 1.98
  alterparam vdd = $supply
  reset
  option temp = 25
  alter vcode dc = $trim_code
  tran 0.2n 2.1u 0 1n
  wrdata drift_25_{$supply}.txt v(clk_out)
end
.endc
.end
