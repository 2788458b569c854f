DENRO trim at 25 C and slope search at 125 C with the trim logic
* ----------------------------------------------------------------------------
* slope_search.sp  Both production searches on the whole circuit
* ----------------------------------------------------------------------------
* The trim logic runs in d_cosim from build/cosim/denro_trim_cosim_ref.so,
* as in the trim bench. The first run is the insertion at 25 C and 1.8 V:
* the frequency search, then the 256-cycle count of the chosen code. The
* second is the insertion at 125 C, with TRIM and the count from the first
* run in the store, and the slope search. The last runs power the part up
* with both codes in the store and no start, at 25 C, -40 C and 125 C.

.include ../circuits/denro.spice

.param start_level = 1

* The tester stores the 25 C count plus hot_offset, which aims the hot
* search about two slope steps below the 25 C frequency.
.param hot_offset = 12
.csparam hot_offset = {hot_offset}

* ----------------------------------------------------------------------------
* Supply, enable and controls
* ----------------------------------------------------------------------------

VSUP   vdda      0  {vdd}
VEN    en_src    0  {vdd}
REN    en_src    en 1k

VRST   rstn_src  0  PWL(0 0 20n 0 20.5n {vdd})
RRST   rstn_src  rstn 1k
CRST   rstn      0  100f

VSTART start_src 0  PWL(0 0 100n 0 100.5n {vdd*start_level})
RSTART start_src start 1k
CSTART start     0  100f

* ----------------------------------------------------------------------------
* Store
* ----------------------------------------------------------------------------
* Each stored word is a DC source read bit by bit, so the control script
* can load what the run before it found. The logic keeps its state across
* the runs of this deck and takes an input only when it changes, so every
* stored bit starts inverted and is read at 10 ns, as the store is read
* after power-up.

VLOAD  load      0  PWL(0 0 10n 0 10.5n 1)
VSEL   select    0  0
VCODE  code      0  0
VSLST  slope_st  0  0
VCOUNT count     0  0

BSEL_SRC sel_src 0 v = {vdd}*((floor(v(select) + 1e-3) - 2*floor(v(select)/2 + 1e-3))*v(load) + (1 - (floor(v(select) + 1e-3) - 2*floor(v(select)/2 + 1e-3)))*(1 - v(load)))
BK5   k5   0 v = {vdd}*((floor(v(code)/32 + 1e-3) - 2*floor(v(code)/64 + 1e-3))*v(load) + (1 - (floor(v(code)/32 + 1e-3) - 2*floor(v(code)/64 + 1e-3)))*(1 - v(load)))
BK4   k4   0 v = {vdd}*((floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))*v(load) + (1 - (floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3)))*(1 - v(load)))
BK3   k3   0 v = {vdd}*((floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))*v(load) + (1 - (floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3)))*(1 - v(load)))
BK2   k2   0 v = {vdd}*((floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))*v(load) + (1 - (floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3)))*(1 - v(load)))
BK1   k1   0 v = {vdd}*((floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))*v(load) + (1 - (floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3)))*(1 - v(load)))
BK0   k0   0 v = {vdd}*((floor(v(code) + 1e-3) - 2*floor(v(code)/2 + 1e-3))*v(load) + (1 - (floor(v(code) + 1e-3) - 2*floor(v(code)/2 + 1e-3)))*(1 - v(load)))

BL3   l3   0 v = {vdd}*((floor(v(slope_st)/8 + 1e-3) - 2*floor(v(slope_st)/16 + 1e-3))*v(load) + (1 - (floor(v(slope_st)/8 + 1e-3) - 2*floor(v(slope_st)/16 + 1e-3)))*(1 - v(load)))
BL2   l2   0 v = {vdd}*((floor(v(slope_st)/4 + 1e-3) - 2*floor(v(slope_st)/8 + 1e-3))*v(load) + (1 - (floor(v(slope_st)/4 + 1e-3) - 2*floor(v(slope_st)/8 + 1e-3)))*(1 - v(load)))
BL1   l1   0 v = {vdd}*((floor(v(slope_st)/2 + 1e-3) - 2*floor(v(slope_st)/4 + 1e-3))*v(load) + (1 - (floor(v(slope_st)/2 + 1e-3) - 2*floor(v(slope_st)/4 + 1e-3)))*(1 - v(load)))
BL0   l0   0 v = {vdd}*((floor(v(slope_st) + 1e-3) - 2*floor(v(slope_st)/2 + 1e-3))*v(load) + (1 - (floor(v(slope_st) + 1e-3) - 2*floor(v(slope_st)/2 + 1e-3)))*(1 - v(load)))

BC13  c13  0 v = {vdd}*((floor(v(count)/8192 + 1e-4) - 2*floor(v(count)/16384 + 1e-4))*v(load) + (1 - (floor(v(count)/8192 + 1e-4) - 2*floor(v(count)/16384 + 1e-4)))*(1 - v(load)))
BC12  c12  0 v = {vdd}*((floor(v(count)/4096 + 1e-4) - 2*floor(v(count)/8192 + 1e-4))*v(load) + (1 - (floor(v(count)/4096 + 1e-4) - 2*floor(v(count)/8192 + 1e-4)))*(1 - v(load)))
BC11  c11  0 v = {vdd}*((floor(v(count)/2048 + 1e-4) - 2*floor(v(count)/4096 + 1e-4))*v(load) + (1 - (floor(v(count)/2048 + 1e-4) - 2*floor(v(count)/4096 + 1e-4)))*(1 - v(load)))
BC10  c10  0 v = {vdd}*((floor(v(count)/1024 + 1e-4) - 2*floor(v(count)/2048 + 1e-4))*v(load) + (1 - (floor(v(count)/1024 + 1e-4) - 2*floor(v(count)/2048 + 1e-4)))*(1 - v(load)))
BC9   c9   0 v = {vdd}*((floor(v(count)/512 + 1e-4) - 2*floor(v(count)/1024 + 1e-4))*v(load) + (1 - (floor(v(count)/512 + 1e-4) - 2*floor(v(count)/1024 + 1e-4)))*(1 - v(load)))
BC8   c8   0 v = {vdd}*((floor(v(count)/256 + 1e-4) - 2*floor(v(count)/512 + 1e-4))*v(load) + (1 - (floor(v(count)/256 + 1e-4) - 2*floor(v(count)/512 + 1e-4)))*(1 - v(load)))
BC7   c7   0 v = {vdd}*((floor(v(count)/128 + 1e-4) - 2*floor(v(count)/256 + 1e-4))*v(load) + (1 - (floor(v(count)/128 + 1e-4) - 2*floor(v(count)/256 + 1e-4)))*(1 - v(load)))
BC6   c6   0 v = {vdd}*((floor(v(count)/64 + 1e-4) - 2*floor(v(count)/128 + 1e-4))*v(load) + (1 - (floor(v(count)/64 + 1e-4) - 2*floor(v(count)/128 + 1e-4)))*(1 - v(load)))
BC5   c5   0 v = {vdd}*((floor(v(count)/32 + 1e-4) - 2*floor(v(count)/64 + 1e-4))*v(load) + (1 - (floor(v(count)/32 + 1e-4) - 2*floor(v(count)/64 + 1e-4)))*(1 - v(load)))
BC4   c4   0 v = {vdd}*((floor(v(count)/16 + 1e-4) - 2*floor(v(count)/32 + 1e-4))*v(load) + (1 - (floor(v(count)/16 + 1e-4) - 2*floor(v(count)/32 + 1e-4)))*(1 - v(load)))
BC3   c3   0 v = {vdd}*((floor(v(count)/8 + 1e-4) - 2*floor(v(count)/16 + 1e-4))*v(load) + (1 - (floor(v(count)/8 + 1e-4) - 2*floor(v(count)/16 + 1e-4)))*(1 - v(load)))
BC2   c2   0 v = {vdd}*((floor(v(count)/4 + 1e-4) - 2*floor(v(count)/8 + 1e-4))*v(load) + (1 - (floor(v(count)/4 + 1e-4) - 2*floor(v(count)/8 + 1e-4)))*(1 - v(load)))
BC1   c1   0 v = {vdd}*((floor(v(count)/2 + 1e-4) - 2*floor(v(count)/4 + 1e-4))*v(load) + (1 - (floor(v(count)/2 + 1e-4) - 2*floor(v(count)/4 + 1e-4)))*(1 - v(load)))
BC0   c0   0 v = {vdd}*((floor(v(count) + 1e-4) - 2*floor(v(count)/2 + 1e-4))*v(load) + (1 - (floor(v(count) + 1e-4) - 2*floor(v(count)/2 + 1e-4)))*(1 - v(load)))

* ----------------------------------------------------------------------------
* Trim logic
* ----------------------------------------------------------------------------

AIN    [c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 l3 l2 l1 l0 sel_src k5 k4 k3 k2 k1 k0
+       start clk_out rstn]
+      [c13_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d l3_d l2_d l1_d l0_d
+       sel_d k5_d k4_d k3_d k2_d k1_d k0_d start_d osc_d rstn_d] bridge_in
.model bridge_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

ATRIM  [c13_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d l3_d l2_d l1_d l0_d
+       sel_d k5_d k4_d k3_d k2_d k1_d k0_d start_d osc_d rstn_d]
+      [f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 sf3 sf2 sf1 sf0 sl3_d sl2_d sl1_d sl0_d
+       counting_d range_d timeout_d done_d busy_d cf5 cf4 cf3 cf2 cf1 cf0 t5_d t4_d t3_d t2_d t1_d t0_d]
+      trim_logic
.model trim_logic d_cosim simulation="$ROOT/build/cosim/denro_trim_cosim_ref.so" delay=100p

AOUT   [t5_d t4_d t3_d t2_d t1_d t0_d sl3_d sl2_d sl1_d sl0_d done_d]
+      [t5_s t4_s t3_s t2_s t1_s t0_s sl3_s sl2_s sl1_s sl0_s done] bridge_out
AREAD  [f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 sf3 sf2 sf1 sf0 cf5 cf4 cf3 cf2 cf1 cf0
+       range_d timeout_d]
+      [a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 as3 as2 as1 as0 ac5 ac4 ac3 ac2 ac1 ac0
+       range timeout] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* trim and slope pins through a real source impedance
RT5    t5_s  trim5 1k
RT4    t4_s  trim4 1k
RT3    t3_s  trim3 1k
RT2    t2_s  trim2 1k
RT1    t1_s  trim1 1k
RT0    t0_s  trim0 1k
CT5    trim5 0     300f
CT4    trim4 0     300f
CT3    trim3 0     300f
CT2    trim2 0     300f
CT1    trim1 0     300f
CT0    trim0 0     300f
RS3    sl3_s slope3 1k
RS2    sl2_s slope2 1k
RS1    sl1_s slope1 1k
RS0    sl0_s slope0 1k
CS3    slope3 0    300f
CS2    slope2 0    300f
CS1    slope1 0    300f
CS0    slope0 0    300f

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------

XDUT   vdda 0 en trim0 trim1 trim2 trim3 trim4 trim5 slope0 slope1 slope2 slope3 clk_out denro
CLOAD  clk_out 0 0.2p

* No operating point of the running core has a resolved latch
.ic v(xdut.xcore.q1)={vdd} v(xdut.xcore.q2)=0 v(xdut.isum1)=0 v(xdut.isum2)=0

.control
set num_threads=1
save v(clk_out) v(done) a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 as3 as2 as1 as0
save ac5 ac4 ac3 ac2 ac1 ac0 range timeout

* ----------------------------------------------------------------------------
* Insertion at 25 C: frequency search and count
* ----------------------------------------------------------------------------
alterparam vdd = 1.8
reset
option temp = 25
stop when v(done) > 0.9
tran 1n 200u
let n = length(time) - 1
let vfull = 1.8
let code_found = 32*floor(v(ac5)[n]/vfull + 0.5) + 16*floor(v(ac4)[n]/vfull + 0.5)
+              + 8*floor(v(ac3)[n]/vfull + 0.5)  + 4*floor(v(ac2)[n]/vfull + 0.5)
+              + 2*floor(v(ac1)[n]/vfull + 0.5)  + floor(v(ac0)[n]/vfull + 0.5)
let count_found = 0
let weight = 8192
foreach bit a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0
  let count_found = count_found + weight*floor(v($bit)[n]/vfull + 0.5)
  let weight = weight/2
end
let trim_range = floor(v(range)[n]/vfull + 0.5)
let trim_timeout = floor(v(timeout)[n]/vfull + 0.5)
let first_us = time[n]*1e6
let count_stored = count_found + hot_offset
echo "code = $&code_found"
echo "count_found = $&count_found"
echo "count_stored = $&count_stored"
echo "trim_out_of_range = $&trim_range"
echo "trim_timed_out = $&trim_timeout"
echo "first_insertion_us = $&first_us"
set code_stored = "$&code_found"
set count_stored = "$&count_stored"
delete all

* ----------------------------------------------------------------------------
* Insertion at 125 C: slope search
* ----------------------------------------------------------------------------
reset
option temp = 125
alter vsel dc = 1
alter vcode dc = $code_stored
alter vcount dc = $count_stored
stop when v(done) > 0.9
tran 1n 600u
let n = length(time) - 1
let vfull = 1.8
let slope_found = 8*floor(v(as3)[n]/vfull + 0.5) + 4*floor(v(as2)[n]/vfull + 0.5)
+               + 2*floor(v(as1)[n]/vfull + 0.5) + floor(v(as0)[n]/vfull + 0.5)
let slope_range = floor(v(range)[n]/vfull + 0.5)
let slope_timeout = floor(v(timeout)[n]/vfull + 0.5)
let second_us = time[n]*1e6
echo "slope_code = $&slope_found"
echo "slope_out_of_range = $&slope_range"
echo "slope_timed_out = $&slope_timeout"
echo "second_insertion_us = $&second_us"
* stored with its MSB inverted
let slope_stored = slope_found + 8
if slope_found ge 8
  let slope_stored = slope_found - 8
end
set slope_stored = "$&slope_stored"
delete all

* ----------------------------------------------------------------------------
* Power-up with both codes stored and no search
* ----------------------------------------------------------------------------
alterparam start_level = 0
foreach temperature 25 -40 125
  reset
  option temp = $temperature
  alter vsel dc = 0
  alter vcode dc = $code_stored
  alter vcount dc = $count_stored
  alter vslst dc = $slope_stored
  tran 1n 3.5u
  wrdata slope_{$temperature}.txt v(clk_out)
end
.endc
.end
