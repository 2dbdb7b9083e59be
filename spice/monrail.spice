* monrail: power-on reset and brown-out detector for the 1.8 V core domain
* hand-written top; the leaves are netlisted from their xschem schematics

.subckt monrail VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RST_N
Xref VDD VSS vref pbias ready_n monrail_reference
Xdiv VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 vdiv monrail_divider
Xcmp VDD VSS vdiv vref pbias cs_out monrail_comparator
Xdgl cs_out filt ready_n VDD VSS monrail_deglitch
Xout VDD VSS filt RST_N monrail_output

* estimated wire loads between blocks, about 0.1 fF/um of metal 1 and 2
Cw_vref vref VSS 4f
Cw_pbias pbias VSS 6f
Cw_vdiv vdiv VSS 4f
Cw_cs_out cs_out VSS 3f
Cw_filt filt VSS 3f
Cw_ready_n ready_n VSS 5f

* coupling of the high-impedance inputs to VDD through their neighbours, so a
* supply step reaches them as it will in silicon
Ccv_vref vref VDD 1f
Ccv_vdiv vdiv VDD 1f
.ends monrail
