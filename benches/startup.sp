DENRO frequency error after enable and after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp  Settled reference, enable record and ramp record
* ----------------------------------------------------------------------------
* Three records in one process: a settled reference from .ic, a start from
* EN low with EN rising at 0.5 us, and a 10 us supply ramp from 0 V with EN
* tied to the supply. Each record stops about 23 us after its event.

.include ../circuits/denro.spice

.param supply_start = {vdd}
.param enable_start = 1
.param enable_time  = 0.5u

VSUP  vsup   0     pwl(0 {supply_start} 10u {vdd})
RSUP  vsup   vdda  1
VENC  en_ctl 0     pwl(0 {enable_start} {enable_time} {enable_start} {enable_time + 10n} 1)
BEN   en_src 0     v = v(vsup)*v(en_ctl)
REN   en_src en    1k
RT0   0      t0    1k
RT1   0      t1    1k
RT2   0      t2    1k
RT3   0      t3    1k
RT4   0      t4    1k
RT5   vsup   t5    1k
RS0   0      s0    1k
RS1   0      s1    1k
RS2   0      s2    1k
RS3   vsup   s3    1k

XDUT  vdda 0 en t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 clk_out denro
CLOAD clk_out 0 0.2p

* Held only while the operating point is found, so the later records start
* from their own conditions as soon as the run begins.
.ic v(xdut.xcore.q1)={vdd} v(xdut.xcore.q2)=0 v(xdut.isum1)=0 v(xdut.isum2)=0

.control
set num_threads=1
save v(clk_out)

tran 0.2n 3u 0 1n
wrdata startup_reference.txt v(clk_out)

alterparam enable_start = 0
reset
tran 0.2n 23.5u 0 1n
wrdata startup_enable.txt v(clk_out)

alterparam enable_start = 1
alterparam supply_start = 0
reset
tran 0.2n 23u 0 1n
wrdata startup_ramp.txt v(clk_out)
.endc
.end
