* garbled.spice  A width that is not a number
.subckt pair VDDA VSSA IN OUT
X0 OUT IN VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1.0 pd=4.0 as=2.0 ps=6.0 w=2u7 l=1
.ends pair
