Bandgap core threshold
* ----------------------------------------------------------------------------
* core_vth.sp  VTH and I_PTAT of the bandgap core alone
* ----------------------------------------------------------------------------
* A bench amplifier of 100 dB gain closes the loop in place of bandgap_amp,
* so the core's own ratios (Q2 to Q1, R2 to R1, RB to RA) set the figures.

Vdd   vdd   0     {vdd}
Ven   en    0     {vdd}

Xcore vdd   0     en    vbp   va    vb    vth  bandgap_core
Bamp  vbp   0     v = max(0, min({vdd}, {vdd} - 0.9 + 1e5*(v(vb) - v(va))))
Xload ld    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8            w=1 l=8 m=4   mult=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
Vld   ld    0     0

.nodeset v(vbp)={vdd-0.9} v(va)=0.65 v(vb)=0.65

.control
set num_threads=1
op
let vth_v      = v(vth)
let iptat_ua   = i(vld)/4*39*1e6
echo "vth_v = $&vth_v"
echo "iptat_ua = $&iptat_ua"
.endc
.end
