// monrail behavioural model: threshold, hysteresis and timing of the monitor
// Continuous time only (no cross, timer, transition, idtmod or absdelay), so
// OpenVAF compiles it correctly. Every parameter is measured on the blocks at
// the corner and temperature of the run by the model bench.

`include "disciplines.vams"
`include "constants.vams"

module monrail_model(VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, RST_N);
    inout VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, RST_N;
    electrical VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, RST_N;
    electrical trip, filt, state;

    // reference: vref(T) = vref_27 + vref_tc1 (T - 27) + vref_tc2 (T - 27)^2
    parameter real vref_27 = 0.42 from (0:inf);
    parameter real vref_tc1 = 0.0;
    parameter real vref_tc2 = 0.0;

    // divider: ratio(c) = ratio0 (1 + s/2) / (1 + (c + 1/2) s)
    parameter real ratio0 = 0.268 from (0:1);
    parameter real trim_step = 0.00778 from (0:1);

    // comparator: trip points of vdiv - vref, falling and rising
    parameter real trip_fall = -4e-3;
    parameter real trip_rise = 6e-3;

    // deglitch: filter time constants falling (RF CF) and rising (the
    // comparator's pull-up current into CF), ready level of the supply
    parameter real tau = 1e-6 from (0:inf);
    parameter real tau_rise = 1e-6 from (0:inf);
    parameter real v_ready = 1.0 from (0:inf);

    // output: Schmitt levels of filt as fractions of VDD
    parameter real schmitt_low = 0.4 from (0:1);
    parameter real schmitt_high = 0.6 from (0:1);
    parameter real r_out = 2e3 from (0:inf);

    // width of the bistable folds and settling time of the state nodes
    parameter real fold_width = 1e-5 from (0:inf);
    parameter real fold_width_schmitt = 1e-4 from (0:inf);
    parameter real tau_state = 10e-9 from (0:inf);
    parameter real ready_width = 10e-3 from (0:inf);

    real temp_c, vref, code, ratio, vdd, difference;
    real span, fold, lower, upper, level, clamp, target, rising, tau_filter;
    real bit0, bit1, bit2, bit3, bit4;

    analog function real logistic;
        input x;
        real x;
        begin
            if (x > 40)
                logistic = 1.0;
            else if (x < -40)
                logistic = 0.0;
            else
                logistic = 1.0 / (1.0 + exp(-x));
        end
    endfunction

    // inward shift of the folds of s = logistic((x - upper + span s) / w)
    analog function real fold_shift;
        input span, width;
        real span, width, high_state, shift, k;
        integer i;
        begin
            shift = 0.0;
            for (i = 0; i < 4; i = i + 1) begin
                k = width / max(span + 2 * shift, 1e-12);
                if (k > 0.24) k = 0.24;
                high_state = 0.5 * (1 + sqrt(1 - 4 * k));
                shift = (span + 2 * shift) * (1 - high_state) + width * ln(high_state / (1 - high_state));
            end
            fold_shift = shift;
        end
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        temp_c = $temperature - `P_CELSIUS0;

        // trim code from the pins, bit 4 carries the sign
        bit0 = V(TRIM0, VSS) > 0.5 * vdd ? 1 : 0;
        bit1 = V(TRIM1, VSS) > 0.5 * vdd ? 1 : 0;
        bit2 = V(TRIM2, VSS) > 0.5 * vdd ? 1 : 0;
        bit3 = V(TRIM3, VSS) > 0.5 * vdd ? 1 : 0;
        bit4 = V(TRIM4, VSS) > 0.5 * vdd ? 1 : 0;
        code = bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3 - 16 * bit4;

        vref = vref_27 + vref_tc1 * (temp_c - 27) + vref_tc2 * (temp_c - 27) * (temp_c - 27);
        ratio = ratio0 * (1 + trim_step / 2) / (1 + (code + 0.5) * trim_step);
        difference = ratio * vdd - vref;

        // comparator: state 1 with vdiv above vref; the threshold moves from
        // trip_rise to trip_fall as the state rises
        span = trip_rise - trip_fall;
        fold = fold_shift(span, fold_width);
        lower = trip_fall - fold;
        upper = trip_rise + fold;
        I(trip) <+ V(trip) - logistic((difference - upper + (upper - lower) * V(trip)) / fold_width);
        I(trip) <+ ddt(tau_state * V(trip));

        // deglitch: cs_out (VDD or 0) through the RC filter, held low until ready
        clamp = logistic((v_ready - vdd) / ready_width);
        target = vdd * V(trip) * (1 - clamp);
        rising = logistic((target - V(filt)) / 1e-3);
        tau_filter = tau + (tau_rise - tau) * rising;
        I(filt) <+ (V(filt) - target + 100 * clamp * V(filt)) / tau_filter;
        I(filt) <+ ddt(V(filt));

        // output Schmitt trigger on filt / VDD
        level = vdd > 0.1 ? V(filt) / vdd : 0.0;
        span = schmitt_high - schmitt_low;
        fold = fold_shift(span, fold_width_schmitt);
        I(state) <+ V(state) - logistic((level - schmitt_high - fold + (span + 2 * fold) * V(state)) / fold_width_schmitt);
        I(state) <+ ddt(tau_state * V(state));

        // RST_N: VDD times the state through the output resistance
        I(RST_N, VSS) <+ (V(RST_N, VSS) - vdd * V(state)) / r_out;
    end
endmodule
