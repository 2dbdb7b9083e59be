* case top: the example mirror alone
.subckt casetop VDD VSS TRIM0
Xmir VDD VSS example_mirror
.ends casetop
