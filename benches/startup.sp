monrail startup: reference on 0 to 1.8 V ramps of 100 us and 10 ms
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/monrail.spice

* one monitor on a supply through 1 ohm; the 10 ms ramp replaces the 100 us one
* between the two transients, so each run simulates a single monitor
Vsupply vsource 0 PWL(0 0 100u 1.8 300u 1.8)
Rsupply vsource VDD 1

Rtrim0 0 TRIM0 1k
Rtrim1 0 TRIM1 1k
Rtrim2 0 TRIM2 1k
Rtrim3 0 TRIM3 1k
Rtrim4 0 TRIM4 1k

Xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RST_N monrail
Xload RST_N 0 0 VDD VDD rst_load sky130_fd_sc_hd__inv_1
Cwire RST_N 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VDD) v(xdut.vref) v(xdut.xref.rs) v(xdut.pbias) v(xdut.vdiv) v(xdut.cs_out) v(xdut.filt) v(xdut.ready_n)
* uic: every node starts at 0 V with the supply, so no operating point (and no false one) is solved

* the 100 us ramp in steps of 50 ns: the loop starts and vref settles within a
* few us, and steps of 1 us placed that 20 to 60 mV of VDD late
tran 50n 300u uic
wrdata startup_fast.dat v(VDD) v(xdut.vref) v(xdut.xref.rs) v(xdut.pbias) v(xdut.vdiv) v(xdut.cs_out) v(xdut.filt) v(xdut.ready_n)

alter @Vsupply[pwl] = [ 0 0 10m 1.8 10.2m 1.8 ]
tran 1u 10.2m uic
wrdata startup_slow.dat v(VDD) v(xdut.vref) v(xdut.xref.rs) v(xdut.pbias) v(xdut.vdiv) v(xdut.cs_out) v(xdut.filt) v(xdut.ready_n)
.endc
.end
