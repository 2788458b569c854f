CTAT core resistor
* ----------------------------------------------------------------------------
* r3_segments.sp  R3 of the CTAT core in units of its own segment
* ----------------------------------------------------------------------------
* A bench amplifier drives VBPC so that X follows VEB, as ctat_ota does, and
* VBP comes from a diode of 19 units fed by 1 uA, so XMQ carries 1 uA. R3 is
* then VEB over the rest of the cell's supply current, and is given in units
* of one bench segment of the same kit resistor, whose own resistance is
* taken at the same corner. A string drawn one segment short reads one unit
* low at every corner.

Vdd   vdd   0     {vdd}
Iref  vbp   0     1u
Xref  vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8            w=1 l=8 m=19  mult=19  ad=0.29 as=0.29 pd=2.58 ps=2.58

Vcell vdd   vddc  0
Xcore vddc  0     vbp   vbpc  veb   x    ctat_core
Bota  vbpc  0     v = max(0, min({vdd}, {vdd} - 0.9 + 1e5*(v(x) - v(veb))))

Iseg  0     seg   1u
Xseg  seg   0     0     sky130_fd_pr__res_high_po_1p41     l=59

.nodeset v(vbpc)={vdd-0.9} v(x)=0.65 v(veb)=0.65

.control
set num_threads=1
op
let icell    = i(vcell)
let ir3      = icell - 1e-6
let segment  = v(seg)/1e-6
let r3_units = v(x)/ir3/segment
let ictat_ua = ir3*1e6
echo "r3_units = $&r3_units"
echo "ictat_ua = $&ictat_ua"
.endc
.end
