Bandgap amplifier input offset
* ----------------------------------------------------------------------------
* amp_offset.sp  Input offset of the bandgap amplifier alone
* ----------------------------------------------------------------------------
* The inputs sit at a VEB-like common mode. A bench feedback source moves INP
* by the output's distance from the VBP that gives the core its 2 uA (a
* diode of 39 units), so one operating point leaves INP - INN at the offset,
* within 0.01% at the amplifier's gain of over 80 dB. The output carries the
* summer's and the core's gate load on VBP.

Vdd   vdd   0     {vdd}
Ven   en    0     {vdd}
Iptat vref  0     2u
Xrefp vref  vref  vdd   vdd   sky130_fd_pr__pfet_01v8            w=1 l=8 m=39  mult=39  ad=0.29 as=0.29 pd=2.58 ps=2.58
Vcm   inn   0     0.65
Bfb   inp   0     v = v(inn) - 1*(v(out) - v(vref))

Xamp  vdd   0     en    inp   inn   out      bandgap_amp
Xload ld    out   vdd   vdd   sky130_fd_pr__pfet_01v8            w=1 l=8 m=286 mult=286 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vld   ld    0     {vdd-0.3}

.control
set num_threads=1
op
let offset_mv = (v(inp) - v(inn))*1000
let offset_abs_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
.endc
.end
