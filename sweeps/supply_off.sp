DENRO analog supply current with EN low
* ----------------------------------------------------------------------------
* supply_off.sp  Mean VDDA current of each block, disabled, code 32
* ----------------------------------------------------------------------------

.include ../circuits/bandgap.spice
.include ../circuits/ctat_bias.spice
* The bench repeats the wiring of circuits/denro.spice, with its wire loads,
* so that each block can take VDDA through an ammeter of its own. Keep it in
* step with that file and with sweeps/supply_blocks.sp.
*
* The current is read from a transient, because a failed operating point
* silently becomes a transient one and may leave a latch or a bias node
* unresolved. The mean is taken from 20 us to 30 us, and the change from the
* 10 us before it shows that the circuit has settled.

* ----------------------------------------------------------------------------
* Supply, enable and trim
* ----------------------------------------------------------------------------

VSUP  vsup   0          {vdd}
RSUP  vsup   vdda       1
VEN   en_src 0          0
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

.control
set num_threads=1
save i(vsup) i(vabg) i(vact) i(vacv) i(vasum) i(vacor)
tran 10n 30u 0 100n

* settled window and the one before it
meas tran early_avg   avg i(vsup)  from=10u to=20u
meas tran supply_avg  avg i(vsup)  from=20u to=30u
meas tran bg_avg      avg i(vabg)  from=20u to=30u
meas tran ct_avg      avg i(vact)  from=20u to=30u
meas tran cv_avg      avg i(vacv)  from=20u to=30u
meas tran sum_avg     avg i(vasum) from=20u to=30u
meas tran core_avg    avg i(vacor) from=20u to=30u

let idd_off_na                = -1e9*supply_avg
let idd_off_bandgap_na        = 1e9*bg_avg
let idd_off_ctat_bias_na      = 1e9*ct_avg
let idd_off_curvature_na      = 1e9*cv_avg
let idd_off_current_summer_na = 1e9*sum_avg
let idd_off_relax_core_na     = 1e9*core_avg
let settle_pct                = 100*(supply_avg - early_avg)/supply_avg

echo "idd_off_na = $&idd_off_na"
echo "idd_off_bandgap_na = $&idd_off_bandgap_na"
echo "idd_off_ctat_bias_na = $&idd_off_ctat_bias_na"
echo "idd_off_curvature_na = $&idd_off_curvature_na"
echo "idd_off_current_summer_na = $&idd_off_current_summer_na"
echo "idd_off_relax_core_na = $&idd_off_relax_core_na"
echo "settle_pct = $&settle_pct"
.endc
.end
