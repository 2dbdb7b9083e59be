monrail cycle: power-up, dip to 1.3 V at 1 mV/us and back, code 00000
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/monrail.spice

* supply through 1 ohm: up in 100 us, released by 130 us, down at 1 mV/us from 1.75 V
Vsupply vsource 0 PWL(0 0 100u 1.8 130u 1.8 135u 1.75 585u 1.3 600u 1.8 650u 1.8)
Rsupply vsource VDD 1

* code 00000 from fuse latches on VDD
Rtrim0 0 TRIM0 1k
Rtrim1 0 TRIM1 1k
Rtrim2 0 TRIM2 1k
Rtrim3 0 TRIM3 1k
Rtrim4 0 TRIM4 1k

Xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RST_N monrail
Xload RST_N 0 0 VDD VDD rst_load sky130_fd_sc_hd__inv_1
Cwire RST_N 0 20f
Cnext rst_load 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VDD) v(RST_N) v(xdut.vref) v(xdut.pbias) v(xdut.vdiv) v(xdut.cs_out) v(xdut.filt) v(xdut.ready_n)
* uic: every node starts at 0 V with the supply, so no operating point (and no false one) is solved
tran 0.5u 650u uic
wrdata cycle.dat v(VDD) v(RST_N) v(xdut.vref) v(xdut.pbias) v(xdut.vdiv) v(xdut.cs_out) v(xdut.filt) v(xdut.ready_n)
.endc
.end
