* stand-in: the ideal ladder with 300 ohm more from code -15 up and 150 ohm more at code +15,
* so the largest step is the lowest one
.subckt monrail_divider VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 vdiv
rfirst VDD b1 300
* shorted only at k = 0: five switches in series, each closed while its bit of k is 0
sfirst0 VDD c1 VSS TRIM0 closed_low
sfirst1 c1 c2 VSS TRIM1 closed_low
sfirst2 c2 c3 VSS TRIM2 closed_low
sfirst3 c3 c4 VSS TRIM3 closed_low
sfirst4 c4 b1 TRIM4 VSS closed_high
rlast b1 b2 150
* shorted unless k = 31: five switches side by side
slast0 b1 b2 VSS TRIM0 closed_low
slast1 b1 b2 VSS TRIM1 closed_low
slast2 b1 b2 VSS TRIM2 closed_low
slast3 b1 b2 VSS TRIM3 closed_low
slast4 b1 b2 TRIM4 VSS closed_high
rsegment0 b2 n1 785
rsegment1 n1 n2 1570
rsegment2 n2 n3 3140
rsegment3 n3 n4 6280
rsegment4 n4 n5 12560
* a segment is shorted while its bit of k = c + 16 is 0
sbit0 b2 n1 VSS TRIM0 closed_low
sbit1 n1 n2 VSS TRIM1 closed_low
sbit2 n2 n3 VSS TRIM2 closed_low
sbit3 n3 n4 VSS TRIM3 closed_low
sbit4 n4 n5 TRIM4 VSS closed_high
rupper n5 vdiv 75532.5
rlower vdiv VSS 12300
.model closed_low sw vt=-0.77 ron=1m roff=1e12
.model closed_high sw vt=0.77 ron=1m roff=1e12
.ends
