Curvature knees
* ----------------------------------------------------------------------------
* knees.sp  Knee ratios of the curvature cell alone
* ----------------------------------------------------------------------------
* VBP comes from a diode of 39 units fed by 2 uA and VBPC from one of 66
* units fed by a swept current, as the bandgap and ctat_bias set them. Each
* hinge output is held at VTH. A knee is the ratio of CTAT to PTAT unit
* current at which its hinge turns on, found by extending the hinge's
* straight part to zero: 10/14 for the hot hinge and 8/8 for the cold one.

Vdd   vdd   0     {vdd}
Ven   en    0     {vdd}
Iptat vbp   0     2u
Xrefp vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8            w=1 l=8 m=39  mult=39  ad=0.29 as=0.29 pd=2.58 ps=2.58
Ictat vbpc  0     2u
Xrefc vbpc  vbpc  vdd   vdd   sky130_fd_pr__pfet_01v8            w=1 l=8 m=66  mult=66  ad=0.29 as=0.29 pd=2.58 ps=2.58

Xcurv vdd   0     en    vbp   vbpc  ihot  icold  curvature
Vhot  ihot  0     0.8
Vcold icold 0     0.8

.control
set num_threads=1

* unit current ratio r = (I_CTAT/66)/(2 uA/39), two points on each hinge's
* straight part; each op is a new plot, so results go into shell variables
alter ictat dc = 0.55*66*2e-6/39
op
let hot = -i(vhot)
set hot_a = "$&hot"
alter ictat dc = 0.62*66*2e-6/39
op
let hot = -i(vhot)
set hot_b = "$&hot"
alter ictat dc = 1.10*66*2e-6/39
op
let cold = -i(vcold)
set cold_a = "$&cold"
alter ictat dc = 1.17*66*2e-6/39
op
let cold = -i(vcold)
set cold_b = "$&cold"

let knee_hot  = 0.62 + $hot_b*(0.62 - 0.55)/($hot_a - $hot_b)
let knee_cold = 1.10 - $cold_a*(1.17 - 1.10)/($cold_b - $cold_a)
echo "knee_hot = $&knee_hot"
echo "knee_cold = $&knee_cold"
.endc
.end
