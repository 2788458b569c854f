DENRO analog supply current while oscillating
* ----------------------------------------------------------------------------
* supply.sp  Mean VDDA current over whole cycles at code 32
* ----------------------------------------------------------------------------

.include ../circuits/denro.spice

VSUP  vsup   0     {vdd}
RSUP  vsup   vdda  1
VEN   en_src 0     {vdd}
REN   en_src en    1k
VT0   t0_src 0     0
VT1   t1_src 0     0
VT2   t2_src 0     0
VT3   t3_src 0     0
VT4   t4_src 0     0
VT5   t5_src 0     {vdd}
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

XDUT  vdda 0 en t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 clk_out denro
CLOAD clk_out 0 0.2p
VHALF half   0     {vdd/2}

.ic v(xdut.xcore.q1)={vdd} v(xdut.xcore.q2)=0 v(xdut.isum1)=0 v(xdut.isum2)=0

.control
set num_threads=1
save v(clk_out) v(half) i(vsup)
tran 0.2n 2.2u 0 1n

* whole cycles, including the charge that CLK_OUT pulls into its load
meas tran cycle_start when v(clk_out)=v(half) rise=2
meas tran cycle_stop  when v(clk_out)=v(half) rise=7
meas tran supply_avg  avg i(vsup) from=$&cycle_start to=$&cycle_stop
let idd_ua = -1e6*supply_avg
echo "idd_ua = $&idd_ua"
.endc
.end
