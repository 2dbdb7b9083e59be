* a deglitch cell for the scaling test: RF of 88 um, another resistor of 10 um
.subckt deglitch cs_out filt ready_n VDD VSS
XRF filt cs_out VSS sky130_fd_pr__res_xhigh_po W=0.35 L=88 mult=1 m=1
XRX filt VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L=10 mult=1 m=1
.ends
