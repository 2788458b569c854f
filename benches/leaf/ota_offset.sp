CTAT OTA input offset
* ----------------------------------------------------------------------------
* ota_offset.sp  Input offset of the CTAT OTA alone
* ----------------------------------------------------------------------------
* VBP comes from a diode of 39 units fed by the bandgap's 2 uA, as the
* bandgap core sets it. A bench feedback source moves INP (node X) by the
* output's distance from the VBPC that gives the pass device its 3.1 uA (a
* diode of 66 units), so one operating point leaves INP - INN at the offset,
* less a share of one over the OTA's gain. The output carries the summer's
* CTAT gates.

Vdd   vdd   0     {vdd}
Ven   en    0     {vdd}
Iptat vbp   0     2u
Xref  vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8            w=1 l=8 m=39  mult=39  ad=0.29 as=0.29 pd=2.58 ps=2.58
Ictat vref  0     3.1u
Xrefc vref  vref  vdd   vdd   sky130_fd_pr__pfet_01v8            w=1 l=8 m=66  mult=66  ad=0.29 as=0.29 pd=2.58 ps=2.58
Vcm   inn   0     0.65
Bfb   inp   0     v = v(inn) - 1.0*(v(out) - v(vref))

Xota  vdd   0     en    vbp   inp   inn   out  ctat_ota
Xload ld    out   vdd   vdd   sky130_fd_pr__pfet_01v8            w=1 l=8 m=218 mult=218 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
