* stand-in: the ideal ladder with 17 units in the bit 4 segment, so the mid-scale step is two units
.subckt monrail_divider VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 vdiv
rsegment0 VDD n1 785
rsegment1 n1 n2 1570
rsegment2 n2 n3 3140
rsegment3 n3 n4 6280
rsegment4 n4 n5 13345
* a segment is shorted while its bit of k = c + 16 is 0
sbit0 VDD n1 VSS TRIM0 closed_low
sbit1 n1 n2 VSS TRIM1 closed_low
sbit2 n2 n3 VSS TRIM2 closed_low
sbit3 n3 n4 VSS TRIM3 closed_low
sbit4 n4 n5 TRIM4 VSS closed_high
rupper n5 vdiv 75532.5
rlower vdiv VSS 12300
.model closed_low sw vt=-0.77 ron=1m roff=1e12
.model closed_high sw vt=0.77 ron=1m roff=1e12
.ends
