* ----------------------------------------------------------------------------
* bandgap_amp.spice  Two-stage Miller amplifier of the bandgap
* ----------------------------------------------------------------------------
* INP takes the resistor branch and INN the diode branch, and OUT is VBP.
* Devices are written as they are drawn: wide gates as fingers of one width
* (m = mult = fingers), resistors as strings of one kit-width segment.

.subckt bandgap_amp VDDA VSSA EN INP INN OUT

* enable
XMI1  ENB  EN   VSSA VSSA sky130_fd_pr__nfet_01v8            w=0.42 l=0.5                ad=0.122 as=0.122 pd=1.42  ps=1.42    $ min size
XMI2  ENB  EN   VDDA VDDA sky130_fd_pr__pfet_01v8            w=0.42 l=0.5                ad=0.122 as=0.122 pd=1.42  ps=1.42    $ min size
XMI3  ENI  ENB  VSSA VSSA sky130_fd_pr__nfet_01v8            w=0.42 l=0.5                ad=0.122 as=0.122 pd=1.42  ps=1.42    $ full VDDA swing
XMI4  ENI  ENB  VDDA VDDA sky130_fd_pr__pfet_01v8            w=0.42 l=0.5                ad=0.122 as=0.122 pd=1.42  ps=1.42    $ full VDDA swing

* bias
* The reference current comes from a resistor, not from VBP. A sink biased
* from VBP adds a conductance of about -gm2 at the output and undoes the
* pole splitting.
XMBS  RT   ENB  VDDA VDDA sky130_fd_pr__pfet_01v8            w=1    l=0.5                ad=0.29  as=0.29  pd=2.58  ps=2.58    $ off with EN low
XRB1  RT   RB1  VSSA      sky130_fd_pr__res_high_po_0p35     l=224                                                              $ 2.24 Mohm in ten, 0.55 uA
XRB2  RB1  RB2  VSSA      sky130_fd_pr__res_high_po_0p35     l=224
XRB3  RB2  RB3  VSSA      sky130_fd_pr__res_high_po_0p35     l=224
XRB4  RB3  RB4  VSSA      sky130_fd_pr__res_high_po_0p35     l=224
XRB5  RB4  RB5  VSSA      sky130_fd_pr__res_high_po_0p35     l=224
XRB6  RB5  RB6  VSSA      sky130_fd_pr__res_high_po_0p35     l=224
XRB7  RB6  RB7  VSSA      sky130_fd_pr__res_high_po_0p35     l=224
XRB8  RB7  RB8  VSSA      sky130_fd_pr__res_high_po_0p35     l=224
XRB9  RB8  RB9  VSSA      sky130_fd_pr__res_high_po_0p35     l=224
XRB10 RB9  NB   VSSA      sky130_fd_pr__res_high_po_0p35     l=224
XMB2  NB   NB   VSSA VSSA sky130_fd_pr__nfet_01v8            w=4    l=4                  ad=1.16  as=1.16  pd=8.58  ps=8.58    $ wide, low VDSAT for the tail

* input pair and load
XMT   TAIL NB   VSSA VSSA sky130_fd_pr__nfet_01v8            w=4    l=4    m=4  mult=4   ad=1.16  as=1.16  pd=8.58  ps=8.58    $ 2.2 uA, inputs down to 0.51 V
XM1   D1   INN  TAIL VSSA sky130_fd_pr__nfet_01v8_lvt        w=6    l=8    m=4  mult=4   ad=1.74  as=1.74  pd=12.58 ps=12.58   $ 24 um in four, 0.56 mV pair offset
XM2   V1   INP  TAIL VSSA sky130_fd_pr__nfet_01v8_lvt        w=6    l=8    m=4  mult=4   ad=1.74  as=1.74  pd=12.58 ps=12.58   $ 24 um in four, 0.56 mV pair offset
XM3   D1   D1   VDDA VDDA sky130_fd_pr__pfet_01v8            w=6    l=5    m=5  mult=5   ad=1.74  as=1.74  pd=12.58 ps=12.58   $ 30 um in five, low VSG, large area
XM4   V1   D1   VDDA VDDA sky130_fd_pr__pfet_01v8            w=6    l=5    m=5  mult=5   ad=1.74  as=1.74  pd=12.58 ps=12.58   $ 30 um in five, low VSG, large area

* output stage
XM5   OUT  V1   VDDA VDDA sky130_fd_pr__pfet_01v8            w=6    l=5    m=20 mult=20  ad=1.74  as=1.74  pd=12.58 ps=12.58   $ four loads, no systematic offset
XM6   OUT  NB   VSSA VSSA sky130_fd_pr__nfet_01v8            w=4    l=4    m=8  mult=8   ad=1.16  as=1.16  pd=8.58  ps=8.58    $ 4.4 uA sink

* compensation
XRZ1  V1   RZ1  VSSA      sky130_fd_pr__res_high_po_1p41     l=59                                                               $ 41.7 kohm in three bandgap units
XRZ2  RZ1  RZ2  VSSA      sky130_fd_pr__res_high_po_1p41     l=59
XRZ3  RZ2  CZ   VSSA      sky130_fd_pr__res_high_po_1p41     l=59
XCC   CZ   OUT            sky130_fd_pr__cap_mim_m3_1         w=28   l=28   m=4                                                  $ Miller, 6.5 pF in four units

* shutdown
XMO1  OUT  ENI  VDDA VDDA sky130_fd_pr__pfet_01v8            w=1    l=0.5                ad=0.29  as=0.29  pd=2.58  ps=2.58    $ VBP to VDDA
XMO2  V1   ENI  VDDA VDDA sky130_fd_pr__pfet_01v8            w=1    l=0.5                ad=0.29  as=0.29  pd=2.58  ps=2.58    $ output stage off
XMO3  NB   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8            w=1    l=0.5                ad=0.29  as=0.29  pd=2.58  ps=2.58    $ bias off

.ends bandgap_amp
