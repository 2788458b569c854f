* no_ends.spice  A netlist cut short before .ends
.subckt pair VDDA VSSA IN OUT
X0 OUT IN VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1.0 pd=4.0 as=2.0 ps=6.0 w=2 l=1
X1 VSSA IN OUT VSSA sky130_fd_pr__nfet_01v8 ad=3.0 pd=8.0 as=1.0 ps=4.0 w=2 l=1
