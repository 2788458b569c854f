DENRO trim search against a 128 MHz reference
* ----------------------------------------------------------------------------
* trim.sp  Trim search of the whole circuit with the trim logic
* ----------------------------------------------------------------------------
* The trim logic runs in d_cosim from build/cosim/denro_trim_cosim_ref.so,
* which `make cosim` builds. The path is quoted so that ngspice keeps its case.
*
* The 128 MHz reference is generated inside the logic model. A pulse source
* for it puts four breakpoints into every 7.8 ns of the whole-circuit run,
* which then took 24 CPU minutes at tt instead of 6.4, for the same code and
* a frequency 0.005% apart.

.include ../circuits/denro.spice

* ----------------------------------------------------------------------------
* Supply, enable and controls
* ----------------------------------------------------------------------------

VSUP   vdda      0  {vdd}
VEN    en_src    0  {vdd}
REN    en_src    en 1k

VRST   rstn_src  0  PWL(0 0 20n 0 20.5n {vdd})
RRST   rstn_src  rstn 1k
CRST   rstn      0  100f

VSTART start_src 0  PWL(0 0 100n 0 100.5n {vdd})
RSTART start_src start 1k
CSTART start     0  100f

* ----------------------------------------------------------------------------
* Trim logic
* ----------------------------------------------------------------------------
* Every stored input is 0: the trim code and count of an untrimmed part, a
* blank slope store that reads code 8, and the frequency search. d_cosim's
* outputs are all 0 during the operating point, as is the stored trim code,
* and the slope pins reach code 8 within the first nanosecond.

AIN    [rstn start clk_out] [rstn_d start_d osc_d] bridge_in
.model bridge_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

ALOW   stored_d stored_low
.model stored_low d_pulldown

* inputs: count_stored, slope_stored, slope_search, code_stored, start, osc_clk, rst_n
* outputs: count_found, slope_found, slope, counting, out_of_range, timed_out, done, busy, code_found, trim
ATRIM  [stored_d stored_d stored_d stored_d stored_d stored_d stored_d
+       stored_d stored_d stored_d stored_d stored_d stored_d stored_d
+       stored_d stored_d stored_d stored_d
+       stored_d
+       stored_d stored_d stored_d stored_d stored_d stored_d
+       start_d osc_d rstn_d]
+      [count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+       sfound3 sfound2 sfound1 sfound0
+       sl3_d sl2_d sl1_d sl0_d
+       counting_d range_d timeout_d done_d busy_d
+       found5 found4 found3 found2 found1 found0
+       t5_d t4_d t3_d t2_d t1_d t0_d] trim_logic
.model trim_logic d_cosim simulation="$ROOT/build/cosim/denro_trim_cosim_ref.so" delay=100p

AOUT   [t5_d t4_d t3_d t2_d t1_d t0_d sl3_d sl2_d sl1_d sl0_d counting_d]
+      [t5_s t4_s t3_s t2_s t1_s t0_s sl3_s sl2_s sl1_s sl0_s counting] bridge_out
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

RS3    sl3_s s3    1k
RS2    sl2_s s2    1k
RS1    sl1_s s1    1k
RS0    sl0_s s0    1k
CS3    s3    0     300f
CS2    s2    0     300f
CS1    s1    0     300f
CS0    s0    0     300f

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------

XDUT   vdda 0 en trim0 trim1 trim2 trim3 trim4 trim5 s0 s1 s2 s3 clk_out denro
CLOAD  clk_out 0 0.2p

* No operating point of the running core has a resolved latch
.ic v(xdut.xcore.q1)={vdd} v(xdut.xcore.q2)=0 v(xdut.isum1)=0 v(xdut.isum2)=0

* ----------------------------------------------------------------------------
* Search, then the trimmed clock from 1 us after the code is found
* ----------------------------------------------------------------------------
* counting rises when the code is found, and the logic then counts that code
* over 256 cycles before done. The run stops at counting and resumes to
* 3.5 us later, because the length of the search follows the frequency at
* each corner. trim_post.py measures the frequency on the record from 1 us
* after counting rises.

.control
set num_threads=1
save v(vdda) v(clk_out) v(counting) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

stop when v(counting) > 0.9
tran 1n 100u
meas tran vfull find v(vdda) at=10n
let vhalf = vfull/2
meas tran t_found when v(counting)=$&vhalf rise=1

let t_end = t_found + 3.5u
delete all
stop when time > $&t_end
resume

let n    = length(time) - 1
let code = 32*floor(v(trim5)[n]/vfull + 0.5) + 16*floor(v(trim4)[n]/vfull + 0.5)
+        + 8*floor(v(trim3)[n]/vfull + 0.5)  + 4*floor(v(trim2)[n]/vfull + 0.5)
+        + 2*floor(v(trim1)[n]/vfull + 0.5)  + floor(v(trim0)[n]/vfull + 0.5)
let search_us = t_found*1e6

echo "code = $&code"
echo "search_us = $&search_us"
wrdata trim_clk.txt v(clk_out)
.endc

.end
