monrail startup: reference on 0 to 1.8 V ramps of 100 us and 10 ms
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/monrail.spice

* two monitors, each on its own supply ramp through 1 ohm
Vfast vfast_source 0 PWL(0 0 100u 1.8 300u 1.8)
Rfast vfast_source VDDF 1
Vslow vslow_source 0 PWL(0 0 10m 1.8 10.2m 1.8)
Rslow vslow_source VDDS 1

Rtrim0f 0 TRIM0F 1k
Rtrim1f 0 TRIM1F 1k
Rtrim2f 0 TRIM2F 1k
Rtrim3f 0 TRIM3F 1k
Rtrim4f 0 TRIM4F 1k
Rtrim0s 0 TRIM0S 1k
Rtrim1s 0 TRIM1S 1k
Rtrim2s 0 TRIM2S 1k
Rtrim3s 0 TRIM3S 1k
Rtrim4s 0 TRIM4S 1k

Xfast VDDF 0 TRIM0F TRIM1F TRIM2F TRIM3F TRIM4F RST_F monrail
Xslow VDDS 0 TRIM0S TRIM1S TRIM2S TRIM3S TRIM4S RST_S monrail
Xloadf RST_F 0 0 VDDF VDDF rst_load_f sky130_fd_sc_hd__inv_1
Xloads RST_S 0 0 VDDS VDDS rst_load_s sky130_fd_sc_hd__inv_1
Cwiref RST_F 0 20f
Cwires RST_S 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VDDF) v(xfast.vref) v(xfast.xref.rs) v(VDDS) v(xslow.vref) v(xslow.xref.rs) v(xfast.pbias) v(xfast.vdiv) v(xfast.cs_out) v(xfast.filt) v(xfast.ready_n) v(xslow.pbias) v(xslow.vdiv) v(xslow.cs_out) v(xslow.filt) v(xslow.ready_n)
* uic: every node starts at 0 V with the supply, so no operating point (and no false one) is solved

* the 100 us ramp in steps of 50 ns: the loop starts and vref settles within a
* few us, and steps of 1 us placed that 20 to 60 mV of VDD late
tran 50n 300u uic
wrdata startup_fast.dat v(VDDF) v(xfast.vref) v(xfast.xref.rs) v(xfast.pbias) v(xfast.vdiv) v(xfast.cs_out) v(xfast.filt) v(xfast.ready_n)

tran 1u 10.2m uic
wrdata startup_slow.dat v(VDDS) v(xslow.vref) v(xslow.xref.rs) v(xslow.pbias) v(xslow.vdiv) v(xslow.cs_out) v(xslow.filt) v(xslow.ready_n)
.endc
.end
