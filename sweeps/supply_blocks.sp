DENRO analog supply current of each block while oscillating
* ----------------------------------------------------------------------------
* supply_blocks.sp  Mean VDDA current of each block at code 32
* ----------------------------------------------------------------------------

.include ../circuits/bandgap.spice
.include ../circuits/ctat_bias.spice
* The bench repeats the wiring of circuits/denro.spice, with its wire loads,
* so that each block can take VDDA through an ammeter of its own. Keep it in
* step with that file. Sources, .ic, load and cycles are those of the supply
* bench, so the total reads as its idd_ua. The CLK_OUT buffer's charge into
* the 0.2 pF load is part of relax_core's share.

* ----------------------------------------------------------------------------
* Supply, enable and trim
* ----------------------------------------------------------------------------

VSUP  vsup   0          {vdd}
RSUP  vsup   vdda       1
VEN   en_src 0          {vdd}
REN   en_src en         1k
VT0   t0_src 0          0
VT1   t1_src 0          0
VT2   t2_src 0          0
VT3   t3_src 0          0
VT4   t4_src 0          0
VT5   t5_src 0          {vdd}
RT0   t0_src t0         1k
RT1   t1_src t1         1k
RT2   t2_src t2         1k
RT3   t3_src t3         1k
RT4   t4_src t4         1k
RT5   t5_src t5         1k

* ----------------------------------------------------------------------------
* Block ammeters
* ----------------------------------------------------------------------------

VABG  vdda   vdda_bg    0
VACT  vdda   vdda_ct    0
VACV  vdda   vdda_cv    0
VASUM vdda   vdda_sum   0
VACOR vdda   vdda_core  0

* slope pins at the nominal code 8
VSLOPE s_high 0    {vdd}
RS0   0      s0    1k
RS1   0      s1    1k
RS2   0      s2    1k
RS3   s_high s3    1k

* ----------------------------------------------------------------------------
* Blocks and wire loads, as in circuits/denro.spice
* ----------------------------------------------------------------------------

XBG   vdda_bg   0 en vbp vth       bandgap
XCT   vdda_ct   0 en vbp vbpc      ctat_bias
XCV   vdda_cv   0 en vbp vbpc vth vth  curvature
XSUM  vdda_sum  0 en vbp vbpc t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 ph1 ph2 isum1 isum2 current_summer
XCORE vdda_core 0 en vbp vth isum1 isum2 ph1 ph2 clk_out relax_core

CWVBP   vbp    0  66f
CWVBPC  vbpc   0  46f
CWVTH   vth    0  36f
CWIS1   isum1  0  12f
CWIS2   isum2  0  12f
CWPH1   ph1    0  15f
CWPH2   ph2    0  15f
CWEN    en     0  30f

CLOAD clk_out 0 0.2p
VHALF half    0 {vdd/2}

.ic v(xcore.q1)={vdd} v(xcore.q2)=0 v(isum1)=0 v(isum2)=0

.control
set num_threads=1
save v(clk_out) v(half) i(vsup) i(vabg) i(vact) i(vacv) i(vasum) i(vacor)
+ i(vt0) i(vt1) i(vt2) i(vt3) i(vt4) i(vt5)
tran 0.2n 2.2u 0 1n

* whole cycles, the same as the supply bench
meas tran cycle_start when v(clk_out)=v(half) rise=2
meas tran cycle_stop  when v(clk_out)=v(half) rise=7

meas tran supply_avg  avg i(vsup)  from=$&cycle_start to=$&cycle_stop
meas tran bg_avg      avg i(vabg)  from=$&cycle_start to=$&cycle_stop
meas tran ct_avg      avg i(vact)  from=$&cycle_start to=$&cycle_stop
meas tran cv_avg      avg i(vacv)  from=$&cycle_start to=$&cycle_stop
meas tran sum_avg     avg i(vasum) from=$&cycle_start to=$&cycle_stop
meas tran core_avg    avg i(vacor) from=$&cycle_start to=$&cycle_stop

* trim pins, each taken as a magnitude so that no two cancel
meas tran t0_avg      avg i(vt0)   from=$&cycle_start to=$&cycle_stop
meas tran t1_avg      avg i(vt1)   from=$&cycle_start to=$&cycle_stop
meas tran t2_avg      avg i(vt2)   from=$&cycle_start to=$&cycle_stop
meas tran t3_avg      avg i(vt3)   from=$&cycle_start to=$&cycle_stop
meas tran t4_avg      avg i(vt4)   from=$&cycle_start to=$&cycle_stop
meas tran t5_avg      avg i(vt5)   from=$&cycle_start to=$&cycle_stop

let idd_bandgap_ua        = 1e6*bg_avg
let idd_ctat_bias_ua      = 1e6*ct_avg
let idd_curvature_ua      = 1e6*cv_avg
let idd_current_summer_ua = 1e6*sum_avg
let idd_relax_core_ua     = 1e6*core_avg
let idd_total_ua          = -1e6*supply_avg
let trim_source_pa        = 1e12*(abs(t0_avg) + abs(t1_avg) + abs(t2_avg) + abs(t3_avg) + abs(t4_avg) + abs(t5_avg))

echo "idd_bandgap_ua = $&idd_bandgap_ua"
echo "idd_ctat_bias_ua = $&idd_ctat_bias_ua"
echo "idd_curvature_ua = $&idd_curvature_ua"
echo "idd_current_summer_ua = $&idd_current_summer_ua"
echo "idd_relax_core_ua = $&idd_relax_core_ua"
echo "idd_total_ua = $&idd_total_ua"
echo "trim_source_pa = $&trim_source_pa"
.endc
.end
