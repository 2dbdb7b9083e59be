monrail current: settled at the corner's supply (1.8 V at tt), averaged over 50 us, load cell supplied outside the ammeter
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/monrail.spice

Vsupply vsource 0 PWL(0 0 100u {vdd} 200u {vdd})
Rsupply vsource VDD 1
Vmonitor VDD VDDM 0

Rtrim0 0 TRIM0 1k
Rtrim1 0 TRIM1 1k
Rtrim2 0 TRIM2 1k
Rtrim3 0 TRIM3 1k
Rtrim4 0 TRIM4 1k

Xdut VDDM 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RST_N monrail
Xload RST_N 0 0 VDD VDD rst_load sky130_fd_sc_hd__inv_1
Cwire RST_N 0 20f
Cnext rst_load 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VDD) v(RST_N) i(Vmonitor) v(xdut.vref) v(xdut.pbias) v(xdut.vdiv) v(xdut.cs_out) v(xdut.filt) v(xdut.ready_n)
* uic: every node starts at 0 V with the supply, so no operating point (and no false one) is solved
tran 100n 200u uic
wrdata current.dat v(VDD) v(RST_N) i(Vmonitor) v(xdut.vref) v(xdut.pbias) v(xdut.vdiv) v(xdut.cs_out) v(xdut.filt) v(xdut.ready_n)
.endc
.end
