DENRO drift after the trim at 25 C and the slope search at 125 C
* ----------------------------------------------------------------------------
* slope_drift.sp  Drift after both production trims, on transistors
* ----------------------------------------------------------------------------
* TRIM comes from codes 0 and 63 at 25 C and 1.8 V, as in the drift bench.
* The slope search is the trim logic's successive approximation carried out
* in the control script: each trial code runs a short record at 125 C and
* 1.8 V, and its frequency is turned into the count that the logic would
* take over 256 cycles of the 128 MHz reference. The records then follow the
* drift bench at the codes found, against the 25 C, 1.8 V frequency there.

.include ../circuits/denro.spice

* The tester stores the 25 C count plus hot_offset, which aims the hot
* search about two slope steps below the 25 C frequency.
.param hot_offset = 12
.csparam hot_offset = {hot_offset}

* ----------------------------------------------------------------------------
* Supply, enable, trim and slope pins
* ----------------------------------------------------------------------------

VSUP  vsup   0     {vdd}
RSUP  vsup   vdda  1
VEN   en_src 0     {vdd}
REN   en_src en    1k
VCODE code   0     32
VSLP  slope  0     8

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

BS0   s0_src 0     v = {vdd}*(floor(v(slope)+0.5)    - 2*floor(floor(v(slope)+0.5)/2))
BS1   s1_src 0     v = {vdd}*(floor((v(slope)+0.5)/2) - 2*floor(floor((v(slope)+0.5)/2)/2))
BS2   s2_src 0     v = {vdd}*(floor((v(slope)+0.5)/4) - 2*floor(floor((v(slope)+0.5)/4)/2))
BS3   s3_src 0     v = {vdd}*(floor((v(slope)+0.5)/8) - 2*floor(floor((v(slope)+0.5)/8)/2))
RS0   s0_src s0    1k
RS1   s1_src s1    1k
RS2   s2_src s2    1k
RS3   s3_src s3    1k

* ----------------------------------------------------------------------------
* Macro and load
* ----------------------------------------------------------------------------

XDUT  vdda 0 en t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 clk_out denro
CLOAD clk_out 0 0.2p

* The running core has no operating point with a resolved latch, so the
* latch and both ramps are held during the operating point and let go at 0.
* A 1 TOhm shunt on every node, as in the model bench, because two ff_hot
* samples lost their operating point without it.
.options rshunt=1e12
.ic v(xdut.xcore.q1)={vdd} v(xdut.xcore.q2)=0 v(xdut.isum1)=0 v(xdut.isum2)=0

.control
set num_threads=1
save v(clk_out)

* trim code from the two ends, at 25 C and 1.8 V, as in the drift bench
alterparam vdd = 1.8
reset
option temp = 25
alter vslp dc = 8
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

* The trimmed code over cycles 3 to 7 of a record at 25 C, as the count of
* 128 MHz periods in 256 cycles
alter vcode dc = $trim_code
tran 0.2n 2.4u 0 1n
meas tran span trig v(clk_out) val=0.9 rise=3 targ v(clk_out) val=0.9 rise=7
let count_found = floor(256*128e6*span/4)
let count_stored = count_found + hot_offset
echo "count_found = $&count_found"
echo "count_stored = $&count_stored"
set count_stored = "$&count_stored"

* slope search at 125 C and 1.8 V
* A count at or above the stored one keeps the bit: the part is slow when
* hot, so it needs more PTAT current. The state lives in shell variables,
* since each analysis starts a new plot.
option temp = 125
set slope_code = 0
foreach weight 8 4 2 1
  let trial_code = $slope_code + $weight
  set trial = "$&trial_code"
  alter vslp dc = $trial
  tran 0.2n 2.4u 0 1n
  meas tran span trig v(clk_out) val=0.9 rise=3 targ v(clk_out) val=0.9 rise=7
  let trial_count = floor(256*128e6*span/4)
  echo "trial $trial count $&trial_count"
  if trial_count ge $count_stored
    set slope_code = $trial
  end
end

* nearest of the result and the code above it, the tie to the lower code
alter vslp dc = $slope_code
tran 0.2n 2.4u 0 1n
meas tran span trig v(clk_out) val=0.9 rise=3 targ v(clk_out) val=0.9 rise=7
let lower_count = floor(256*128e6*span/4)
set count_lower = "$&lower_count"
set count_upper = $count_lower
if $slope_code lt 15
  let upper_code = $slope_code + 1
  set upper = "$&upper_code"
  alter vslp dc = $upper
  tran 0.2n 2.4u 0 1n
  meas tran span trig v(clk_out) val=0.9 rise=3 targ v(clk_out) val=0.9 rise=7
  let upper_count = floor(256*128e6*span/4)
  set count_upper = "$&upper_count"
  if abs(upper_count - $count_stored) lt abs($count_lower - $count_stored)
    set slope_code = $upper
  end
end
echo "slope_code = $slope_code"
echo "count_lower = $count_lower"
echo "count_upper = $count_upper"

* drift at the codes found, against 25 C and 1.8 V at the same codes
alterparam vdd = 1.8
reset
option temp = 25
alter vcode dc = $trim_code
alter vslp dc = $slope_code
tran 0.2n 2.4u 0 1n
wrdata drift_trim.txt v(clk_out)
foreach temperature -40 -10 95 125
  foreach supply 1.62 1.8 1.98
    alterparam vdd = $supply
    reset
    option temp = $temperature
    alter vcode dc = $trim_code
    alter vslp dc = $slope_code
    tran 0.2n 2.4u 0 1n
    wrdata drift_{$temperature}_{$supply}.txt v(clk_out)
  end
end
foreach supply 1.62 1.98
  alterparam vdd = $supply
  reset
  option temp = 25
  alter vcode dc = $trim_code
  alter vslp dc = $slope_code
  tran 0.2n 2.4u 0 1n
  wrdata drift_25_{$supply}.txt v(clk_out)
end
.endc
.end
