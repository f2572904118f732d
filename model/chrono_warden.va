// Behavioural model of chrono-warden for chip-level simulation, with no events: every state is
// an internal node integrated by ddt, and every decision a limited tanh.

`include "constants.vams"
`include "disciplines.vams"

module chrono_warden(vdd, vss, rst_n, rail_ok);
    inout vdd, vss, rst_n, rail_ok;
    electrical vdd, vss, rst_n, rail_ok;
    electrical vref, tap, x, ct, asserted;

    // The equation of every internal node but ct is written across 1 S, so its voltage is the value
    // that the equation gives, in volts or as a share from 0 to 1.

    // fitted at each corner by benches/model.py
    parameter real vref_nominal = 0.6 from (0:inf);
    parameter real vref_slope = 0.0;
    parameter real rail_nominal = 2.9 from (0:inf);
    parameter real ratio_fall = 0.20690 from (0:1);
    parameter real ratio_rise = 0.20297 from (0:1);
    parameter real offset = 0.0;
    parameter real divider_lag = 3.6e-6 from (0:inf);
    parameter real integration_time = 0.7e-9 from (0:inf);
    parameter real qualifier_level = 2.4 from (0:inf);
    parameter real iref = 10e-9 from (0:inf);
    parameter real c_timer = 2e-12 from (0:inf);

    // Only the product of swing and integration_time sets the comparator's delay, so swing is fixed
    // at 1 V, far above the simulator's voltage tolerance.
    parameter real swing = 1.0 from (0:inf);

    // sharpness and speed of the decisions
    parameter real decision_width = 10e-3 from (0:inf);
    parameter real clamp_width = 1e-3 from (0:inf);
    parameter real qualifier_width = 10e-3 from (0:inf);
    parameter real release_width = 1e-3 from (0:inf);
    parameter real empty_time = 0.5e-6 from (0:inf);
    parameter real reset_time = 10e-9 from (0:inf);
    parameter real ct_limit = 1.2 from (0:inf);
    parameter real output_resistance = 50e3 from (0:inf);
    parameter real output_capacitance = 0.2e-12 from [0:inf);
    parameter real node_conductance = 1e-12 from [0:inf);

    real rail, reference, ratio, overdrive, clamp, ok, qualified, enable, released, state;

    // smooth step from 0 to 1, with its argument limited to keep tanh finite
    analog function real high;
        input argument;
        real argument;
        begin
            high = 0.5 * (1 + tanh(min(max(argument, -40), 40)));
        end
    endfunction

    // exponential growth, continued as a straight line past e^20 to keep Newton's steps finite
    analog function real growth;
        input argument;
        real argument;
        begin
            growth = exp(min(argument, 20)) * (1 + max(argument - 20, 0));
        end
    endfunction

    analog begin
        rail = V(vdd, vss);

        // reference
        reference = vref_nominal + vref_slope * (rail - rail_nominal);
        I(vref, vss) <+ V(vref, vss) - reference;

        // divider, with its hysteresis switched by the reset state
        state = V(asserted, vss);
        ratio = ratio_fall + (ratio_rise - ratio_fall) * state;
        I(tap, vss) <+ ddt(divider_lag * V(tap, vss)) + V(tap, vss) - rail * ratio;

        // comparator, an integrator of its overdrive whose state rests at plus or minus swing
        overdrive = V(tap, vss) - V(vref, vss) - offset;
        clamp = clamp_width * (growth((V(x, vss) - swing) / clamp_width) - growth((-V(x, vss) - swing) / clamp_width));
        I(x, vss) <+ ddt(integration_time * V(x, vss)) - overdrive + clamp;
        ok = high(V(x, vss) / decision_width);

        // rail qualifier
        qualified = high((rail - qualifier_level) / qualifier_width);

        // timer
        enable = ok * qualified;
        I(ct, vss) <+ ddt(c_timer * V(ct, vss));
        I(ct, vss) <+ -enable * iref * high((ct_limit - V(ct, vss)) / release_width);
        I(ct, vss) <+ (1 - enable) * c_timer / empty_time * V(ct, vss);
        released = enable * high((V(ct, vss) - V(vref, vss)) / release_width);
        I(asserted, vss) <+ ddt(reset_time * V(asserted, vss)) + V(asserted, vss) - (1 - released);

        // outputs
        I(vdd, rst_n) <+ (1 - state) * V(vdd, rst_n) / output_resistance;
        I(rst_n, vss) <+ state * V(rst_n, vss) / output_resistance;
        I(rst_n, vss) <+ ddt(output_capacitance * V(rst_n, vss));
        I(vdd, rail_ok) <+ ok * V(vdd, rail_ok) / output_resistance;
        I(rail_ok, vss) <+ (1 - ok) * V(rail_ok, vss) / output_resistance;
        I(rail_ok, vss) <+ ddt(output_capacitance * V(rail_ok, vss));

        // leaks for the DC solve and the power-up from 0 V
        I(vref, vss) <+ node_conductance * V(vref, vss);
        I(tap, vss) <+ node_conductance * V(tap, vss);
        I(x, vss) <+ node_conductance * V(x, vss);
        I(ct, vss) <+ node_conductance * V(ct, vss);
        I(asserted, vss) <+ node_conductance * V(asserted, vss);
    end
endmodule
