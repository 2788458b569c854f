* fingers.spice  Four fingers, two of them turned, a wider gate and wiring
.subckt pair VDDA VSSA IN OUT
X0 OUT IN VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1.0 pd=4.0 as=2.0 ps=6.0 w=2 l=1
X1 VSSA IN OUT VSSA sky130_fd_pr__nfet_01v8 ad=3.0 pd=8.0 as=1.0 ps=4.0 w=2 l=1
X2 OUT IN VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1.0 pd=4.0 as=2.0 ps=6.0 w=2 l=1
X3 VSSA IN OUT VSSA sky130_fd_pr__nfet_01v8 ad=3.0 pd=8.0 as=1.0 ps=4.0 w=2 l=1
X4 OUT IN VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1.0 pd=4.0 as=1.0 ps=4.0 w=4 l=1
X5 OUT VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1.0 pd=4.0 as=1.0 ps=4.0 w=2 l=1
X6 OUT VSSA sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 OUT VSSA sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 IN VSSA VSSA sky130_fd_pr__res_high_po_1p41 l=59
X9 VSSA OUT VSSA sky130_fd_pr__res_high_po_1p41 l=59
Cw0 OUT VSSA 1.5e-15
Cw1 IN OUT 0.25e-15
Cw2 IN VSSA 2e-15
.ends pair
