* unequal_counts.spice  m and mult that disagree
.subckt pair VDDA VSSA IN OUT
X0 OUT IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=2
.ends pair
