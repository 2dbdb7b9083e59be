# Behavioural model

`model/monrail.va` is a continuous-time Verilog-A model of the whole monitor
with the pins of the `monrail` subcircuit (VDD, VSS, TRIM0 to TRIM4, RST_N).
It is meant for chip-level simulation of reset sequencing, where the
transistor netlist is too slow. OpenVAF compiles it (`make model` writes
`build/model/monrail.osdi`), and ngspice loads it with `pre_osdi`. The model
uses no event functions (`cross`, `timer`, `transition`, `idtmod`,
`absdelay`), because OpenVAF compiles them without their meaning.

## Equations

| block | equation | parameters |
|---|---|---|
| reference | vref(T) = vref_27 + vref_tc1 (T − 27) + vref_tc2 (T − 27)² | `vref_27`, `vref_tc1`, `vref_tc2` |
| divider | ratio(c) = ratio0 (1 + s/2) / (1 + (c + 1/2) s), c from the TRIM pins with bit 4 as sign | `ratio0`, `trim_step` (s) |
| comparator | x = ratio(c) VDD − vref; state q_c with τ_s dq_c/dt = σ((x − x_th(q_c)) / w) − q_c, x_th moving from `trip_rise` (q_c = 0) to `trip_fall` (q_c = 1) | `trip_fall`, `trip_rise` |
| deglitch | dv_filt/dt = (VDD q_c (1 − k) − v_filt (1 + 100 k)) / τ, with τ = `tau` falling and `tau_rise` rising, k = σ((v_ready − VDD) / 10 mV) the ready clamp | `tau`, `tau_rise`, `v_ready` |
| output | Schmitt state q_o on v_filt / VDD with levels `schmitt_low` and `schmitt_high`; RST_N = VDD q_o through `r_out` | `schmitt_low`, `schmitt_high`, `r_out` |

Both hysteretic states are positive-feedback equations: the state sets its
own threshold, so it is bistable between the two trip points. The fold of
such an equation lies a little inside the threshold it is given, by about
w (1 + ln(Δ/w)) for a hysteresis Δ and a width w; the model moves its
internal thresholds out by exactly that amount so that the folds fall on the
measured trip points. τ_s is 10 ns, w is 10 µV on the comparator input and
10⁻⁴ of VDD on the Schmitt input.

## Parameters

The bench `model` (`benches/model.py`, run by `signoff run
signoff/models.toml` and by `make model`) measures every parameter on the
blocks alone, at the corner of the run, through the same netlists as the
other rows (every cell extracted from its layout):

| parameter | block run |
|---|---|
| `vref_27`, `vref_tc1`, `vref_tc2` | reference with the deglitch cell's pull-up, settled at VDD = 1.54 V, at −40, 27 and 85 °C; the law passes through the three points |
| `v_ready` | the same run at the corner's temperature: VDD where ready_n falls on a 0 to 1.54 V ramp of 60 µs |
| `trip_fall`, `trip_rise` | comparator with the reference as bias and the deglitch cell as load, VDD = 1.54 V, vdiv − vref ramped from +8 to −8 mV and back at 1 mV/µs times the divider ratio (the rate the supply ramp gives at the tap); the difference where cs_out crosses VDD/2 |
| `tau_rise` | the same run: delay from cs_out rising through VDD/2 to filt reaching `schmitt_high`, divided by ln(1 / (1 − `schmitt_high`)); the rise is set by the comparator's current-limited pull-up, not by the filter alone |
| `tau` | deglitch cell alone, ready_n low, cs_out stepped from VDD to 0 in 10 ns: time for filt to reach `schmitt_low`, divided by ln(1 / `schmitt_low`) |
| `schmitt_low`, `schmitt_high` | output block with its RST_N load, filt ramped at 0.1 V/µs up and down at VDD = 1.54 V |
| `ratio0`, `trim_step` | divider alone at VDD = 1.54 V, at code 0 and at the trimmed code (code −16 when the trimmed code is 0) |

The trimmed code is the one the trim law gives for the model's untrimmed
threshold, (vref + trip_fall) / ratio0. Nothing is fitted to the whole
monitor's threshold. The bench then runs the model and the transistor
monitor on the same supply ramp at that code (1.8 V, down at 1 mV/µs
through the threshold, back up at 1 mV/µs) with the same RST_N load, and
prints the magnitude of the difference of the falling thresholds as
`vth_err_mv` (row model_agreement, at most 8 mV) and of the rising
thresholds as `rise_err_mv` (no row).

## Accuracy

`signoff run signoff/models.toml` (`make corners`, out folder
build/signoff/models) on 2026-12-26, every cell extracted from its layout:

| corner | code | model falling / transistors (V) | vth_err_mv | model rising / transistors (V) | rise_err_mv |
|---|---|---|---|---|---|
| tt, 27 °C | −1 | 1.5406 / 1.5401 | 0.51 | 1.5788 / 1.5799 | 1.09 |
| ss_cold, −40 °C | −3 | 1.5448 / 1.5448 | 0.01 | 1.5821 / 1.5823 | 0.21 |
| ff_hot, 85 °C | 1 | 1.5416 / 1.5411 | 0.52 | 1.5753 / 1.5780 | 2.77 |

The parameters of that run:

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| vref at the corner's temperature (V) | 0.42088 | 0.42864 | 0.41399 |
| `trip_fall`, `trip_rise` (mV) | −4.48, 5.59 | −4.48, 5.54 | −3.75, 5.01 |
| `tau`, `tau_rise` (µs) | 0.272, 0.449 | 0.349, 0.662 | 0.206, 0.327 |
| `schmitt_low`, `schmitt_high` | 0.416, 0.624 | 0.395, 0.638 | 0.429, 0.611 |
| `ratio0` | 0.26814 | 0.26811 | 0.26814 |
| `v_ready` (V) | 1.116 | 1.264 | 1.311 |

The falling threshold agrees within 0.52 mV at every corner, so the 4 mV aim
is met with room. What is left comes from the parameters being taken at a
fixed VDD of 1.54 V while the monitor trips on a moving supply: the
comparator's and the filter's supply dependence during the ramp is not in
the model. The rising threshold is up to 2.8 mV early in the model, because
the filt rise is a current-limited slew rather than the exponential the
model gives it, and only its delay to `schmitt_high` is matched. `v_ready`
at ff_hot lies above the tt figure because, in that block run (reference
and deglitch cell on a 60 µs ramp to 1.54 V), the bias loop starts only at
about 1.3 V. The same deck with the diode MS10 shorted starts at about the
same supply, so the diode is not the cause; the cause was not found in this
revision. The startup
row, on 100 µs and 10 ms ramps of the whole monitor, gives 1.08 V there.

A circuit fault moves the model: with the reference's output followers
drawn at W = 7.2 µm for 2.7 µm (`follower_width_transposed`), the model
bench measures vref at 0.448 to 0.458 V, outside the window of the project
row `model_vref` (0.40 to 0.44 V) at every corner, so the model's vref
follows the circuit rather than a default.

The comparison was run only at each corner's own temperature and at the
trimmed code; the temperature law of vref and the trim law at other codes
were not compared with the transistors. The comparator's trip points are
those of the rate that a 1 mV/µs supply ramp gives at the tap, and the
model keeps them on any ramp, while the transistors' thresholds move
towards each other on slower ramps, so the model agrees on the 1 mV/µs ramp
of its row and not on a held supply.

The model's supply current, noise, start-up of the reference and behaviour
below the ready level are not modelled beyond the ready clamp, and it carries
no mismatch: use the transistor netlist for those.
