DENRO start with both capacitors above the threshold
* ----------------------------------------------------------------------------
* lockup.sp  Clock start from both ramps charged and both phases on
* ----------------------------------------------------------------------------
* EN is high from the start, both capacitors sit at 1.2 V and both latch
* outputs are high: the state that a start with VTH still near 0 V can leave,
* as the second reading of the plan describes it.
* The lock-up guard must reset both capacitors and start the clock.

.include ../circuits/denro.spice

VSUP  vsup   0     {vdd}
RSUP  vsup   vdda  1
VEN   en_src 0     {vdd}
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

.ic v(xdut.xcore.q1)={vdd} v(xdut.xcore.q2)={vdd} v(xdut.isum1)=1.2 v(xdut.isum2)=1.2

.control
set num_threads=1
save v(clk_out)
tran 0.2n 3u 0 1n
wrdata lockup_clk.txt v(clk_out)
rusage totaltime
.endc
.end
