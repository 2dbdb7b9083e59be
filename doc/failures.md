# Design failures

Each note gives what failed, the cause and the fix. Runs are schematic
simulations of one block or of the whole monitor.

## Start-up node held half-way at ff 85 °C

The start-up node `st` of the reference sat at 0.45 V after the loop had
started, so the kick device stayed partly on and added about 0.3 µA. The
weak pull-up of `st` was stronger at ff 85 °C than the single loop unit that
pulls it down. Three loop units now pull `st` down, and the pull-up is gated
by `nb` so it is weakest while the loop runs. `st` settles below 25 mV at
every corner.

## pfet_01v8 at L = 20 µm stops the ss simulation

A pull-up of pfet_01v8 W = 0.42 µm, L = 20 µm aborted every ss run with a
fatal BSIM4 parameter check (Pclm not positive). The kit's bin for long
pfet_01v8 devices is broken at the ss corner. Long pull-ups of pfet_01v8 are
now at most L = 8 µm, and the low-VT pull-up of `ready_n` (pfet_01v8_lvt,
L = 20 µm) was checked at ss −40 °C.

## Reference drift of 5.5 mV over temperature

The first reference had its own 200 nA branch, a standard-VT diode of
W/L = 2/2 and four low-VT units of the same size. vref rose by 5.5 mV from
−40 to 85 °C at tt, which is 55 mV at the supply after the divider. The PTAT
term n·U_T·ln 4 was too large for the temperature coefficient of the
threshold difference at this loop current. The pair now uses the loop's own
diode MN1 as its standard-VT side and three low-VT units of the same size,
so vref is 0.141 V and moves by less than 0.5 mV from −40 to 85 °C. The
separate branch was removed, which saves 0.2 µA. vref now lies below the
0.15 V that the plan gave, and the divider ratio was scaled to it.
