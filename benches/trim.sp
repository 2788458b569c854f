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
* The stored code is 0, the code of an untrimmed part, which also matches the
* logic's outputs during the operating point.

AIN    [rstn start clk_out] [rstn_d start_d osc_d] bridge_in
.model bridge_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

AC5    cs5 stored_low
AC4    cs4 stored_low
AC3    cs3 stored_low
AC2    cs2 stored_low
AC1    cs1 stored_low
AC0    cs0 stored_low
.model stored_low d_pulldown

ATRIM  [cs5 cs4 cs3 cs2 cs1 cs0 start_d osc_d rstn_d]
+      [range_d timeout_d done_d busy_d found5 found4 found3 found2 found1 found0 t5_d t4_d t3_d t2_d t1_d t0_d] trim_logic
.model trim_logic d_cosim simulation="$ROOT/build/cosim/denro_trim_cosim_ref.so" delay=100p

AOUT   [t5_d t4_d t3_d t2_d t1_d t0_d done_d] [t5_s t4_s t3_s t2_s t1_s t0_s done] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* trim pins through a real source impedance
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

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------

XDUT   vdda 0 en trim0 trim1 trim2 trim3 trim4 trim5 clk_out denro
CLOAD  clk_out 0 0.2p

* No operating point of the running core has a resolved latch
.ic v(xdut.xcore.q1)={vdd} v(xdut.xcore.q2)=0 v(xdut.isum1)=0 v(xdut.isum2)=0

* ----------------------------------------------------------------------------
* Search, then the trimmed clock from 1 us after done
* ----------------------------------------------------------------------------
* The run stops at done and resumes to 3.5 us later, because the length of
* the search follows the frequency at each corner. trim_post.py measures the
* frequency on the record after done.

.control
set num_threads=1
save v(vdda) v(clk_out) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

stop when v(done) > 0.9
tran 1n 100u
meas tran vfull find v(vdda) at=10n
let vhalf = vfull/2
meas tran t_done when v(done)=$&vhalf rise=1

let t_end = t_done + 3.5u
delete all
stop when time > $&t_end
resume

let n    = length(time) - 1
let code = 32*floor(v(trim5)[n]/vfull + 0.5) + 16*floor(v(trim4)[n]/vfull + 0.5)
+        + 8*floor(v(trim3)[n]/vfull + 0.5)  + 4*floor(v(trim2)[n]/vfull + 0.5)
+        + 2*floor(v(trim1)[n]/vfull + 0.5)  + floor(v(trim0)[n]/vfull + 0.5)
let search_us = t_done*1e6

echo "code = $&code"
echo "search_us = $&search_us"
wrdata trim_clk.txt v(clk_out)
.endc

.end
