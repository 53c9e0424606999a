`include "constants.vams"
`include "disciplines.vams"

// Standby loop of the tetherless node regulator with its trim divider, for
// DC trim and yield runs. Every temperature dependence is a polynomial in
// the distance from the reference temperature, fitted to block simulations.
module tnr_standby(vin, vss, vout, vref, trim0, trim1, trim2, trim3, trim4);
    inout vin, vss, vout, vref, trim0, trim1, trim2, trim3, trim4;
    electrical vin, vss, vout, vref, trim0, trim1, trim2, trim3, trim4;
    electrical fb, pgs;

    parameter real reference_temperature = 27.0;

    // standby ota
    parameter real ota_gm = 3e-6 from (0:inf);
    parameter real ota_gm_tc1 = 0.0;
    parameter real ota_gm_tc2 = 0.0;
    parameter real ota_gain = 500.0 from (1:inf);
    parameter real ota_gain_tc1 = 0.0;
    parameter real ota_gain_tc2 = 0.0;
    (*type="instance"*) parameter real ota_offset = 0.0;
    parameter real ota_offset_tc1 = 0.0;
    parameter real ota_offset_tc2 = 0.0;
    parameter real ota_offset_line = 0.0;
    parameter real ota_balance = 0.8;
    parameter real ota_balance_tc1 = 0.0;
    parameter real ota_balance_tc2 = 0.0;
    parameter real ota_tail = 300e-9 from (0:inf);
    parameter real ota_out_low = 0.3;
    parameter real ota_out_high = 0.05;
    parameter real ota_capacitance = 1e-12 from (0:inf);

    // standby pass pmos
    parameter real pass_specific_current = 1e-6 from (0:inf);
    parameter real pass_specific_current_tc1 = 0.0;
    parameter real pass_specific_current_tc2 = 0.0;
    parameter real pass_threshold = 0.8;
    parameter real pass_threshold_tc1 = 0.0;
    parameter real pass_threshold_tc2 = 0.0;
    parameter real pass_slope = 1.4 from (0:inf);
    parameter real pass_slope_tc1 = 0.0;
    parameter real pass_slope_tc2 = 0.0;
    parameter real pass_lambda = 0.0 from [0:inf);

    // trim divider, resistances at the reference temperature
    parameter real divider_bottom = 6e6 from (0:inf);
    parameter real divider_top = 2.7e6 from (0:inf);
    parameter real segment0 = 18.75e3 from (0:inf);
    parameter real segment1 = 37.5e3 from (0:inf);
    parameter real segment2 = 75e3 from (0:inf);
    parameter real segment3 = 150e3 from (0:inf);
    parameter real segment4 = 300e3 from (0:inf);
    parameter real divider_tc1 = 0.0;
    parameter real divider_tc2 = 0.0;
    parameter real switch0 = 250.0 from (0:inf);
    parameter real switch1 = 500.0 from (0:inf);
    parameter real switch2 = 1e3 from (0:inf);
    parameter real switch3 = 2e3 from (0:inf);
    parameter real switch4 = 4e3 from (0:inf);
    parameter real switch_tc1 = 0.0;
    parameter real switch_tc2 = 0.0;
    (*type="instance"*) parameter real ratio_error = 0.0;
    parameter real trim_threshold = 0.9;

    // load
    parameter real load = 5e-6 from [0:inf);

    // soft limits
    parameter real limit_conductance = 1e-3 from (0:inf);
    parameter real limit_width = 10e-3 from (0:inf);

    real dt, ut;
    real gm, gain, offset, balance, error_input, i_ota, i_limit, over_high, over_low;
    real specific_current, threshold, slope, forward, reverse, i_pass;
    real resistor_scale, switch_scale, bottom, top;

    // a segment, shorted by its closed switch where the bit is low
    analog function real leg;
        input bit, segment, switch;
        real bit, segment, switch;
        begin
            if (bit > 0.5)
                leg = segment;
            else
                leg = segment * switch / (segment + switch);
        end
    endfunction

    analog begin
        dt = $temperature - `P_CELSIUS0 - reference_temperature;
        ut = $vt;

        // ota as a transconductance with finite gain, offset and output limits
        gm = ota_gm * (1 + ota_gm_tc1 * dt + ota_gm_tc2 * dt * dt);
        gain = ota_gain * (1 + ota_gain_tc1 * dt + ota_gain_tc2 * dt * dt);
        offset = ota_offset + ota_offset_tc1 * dt + ota_offset_tc2 * dt * dt
            + ota_offset_line * (V(vin, vss) - 3.0);
        balance = ota_balance + ota_balance_tc1 * dt + ota_balance_tc2 * dt * dt;
        error_input = V(fb, vss) - V(vref, vss) - offset;
        i_ota = ota_tail * tanh(gm * error_input / ota_tail)
            - (V(pgs, vss) - (V(vin, vss) - balance)) * gm / gain;

        over_high = V(pgs, vss) - (V(vin, vss) - ota_out_high);
        over_low = ota_out_low - V(pgs, vss);
        i_limit = limit_conductance * limit_width
            * (ln(1 + limexp(over_high / limit_width)) - ln(1 + limexp(over_low / limit_width)));

        I(pgs, vss) <+ -i_ota + i_limit;
        I(pgs, vss) <+ ddt(ota_capacitance * V(pgs, vss));

        // pass pmos, forward and reverse weak-to-strong interpolation
        specific_current = pass_specific_current
            * (1 + pass_specific_current_tc1 * dt + pass_specific_current_tc2 * dt * dt);
        threshold = pass_threshold + pass_threshold_tc1 * dt + pass_threshold_tc2 * dt * dt;
        slope = pass_slope * (1 + pass_slope_tc1 * dt + pass_slope_tc2 * dt * dt);
        forward = ln(1 + limexp((V(vin, pgs) - threshold) / (2 * slope * ut)));
        reverse = ln(1 + limexp((V(vin, pgs) - threshold - slope * V(vin, vout)) / (2 * slope * ut)));
        i_pass = specific_current * (forward * forward - reverse * reverse)
            * (1 + pass_lambda * abs(V(vin, vout)));
        I(vin, vout) <+ i_pass;

        // divider
        resistor_scale = 1 + divider_tc1 * dt + divider_tc2 * dt * dt;
        switch_scale = 1 + switch_tc1 * dt + switch_tc2 * dt * dt;
        bottom = divider_bottom * resistor_scale;
        top = divider_top * resistor_scale * (1 + ratio_error)
            + leg(V(trim0, vss) > trim_threshold, segment0 * resistor_scale, switch0 * switch_scale)
            + leg(V(trim1, vss) > trim_threshold, segment1 * resistor_scale, switch1 * switch_scale)
            + leg(V(trim2, vss) > trim_threshold, segment2 * resistor_scale, switch2 * switch_scale)
            + leg(V(trim3, vss) > trim_threshold, segment3 * resistor_scale, switch3 * switch_scale)
            + leg(V(trim4, vss) > trim_threshold, segment4 * resistor_scale, switch4 * switch_scale);
        I(vout, fb) <+ V(vout, fb) / top;
        I(fb, vss) <+ V(fb, vss) / bottom;

        // load
        I(vout, vss) <+ load;
    end
endmodule
