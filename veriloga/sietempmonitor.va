`include "disciplines.vams"

module sietempmonitor(vdd, vss, vout, en, trim4, trim3, trim2, trim1, trim0);
    inout vdd, vss;
    output vout;
    input en, trim4, trim3, trim2, trim1, trim0;
    electrical vdd, vss, vout, en, trim4, trim3, trim2, trim1, trim0;

    parameter real v0 = 0.537;          // V at the tap, T0, code 16
    parameter real slope = 1.79e-3;     // V/K
    parameter real curvature = 0.0;     // V/K^2
    parameter real step = 0.004;        // gain per code
    parameter real offset = 0.0;        // V, follower's output over its input

    localparam real t0 = 300.15;
    localparam real resistance = 1.0;  // Ohm, output as a Norton source that ngspice can solve
    // A pin's bit is a tanh of its distance from vdd/2 over 10 mV, so Newton sees a smooth
    // threshold, and a pin more than 0.2 V from vdd/2 gives exactly 0 or 1 in double precision.
    localparam real sharpness = 0.01;

    real half, code, enabled, delta, at_tap, target;

    analog function real bit;
        input pin, threshold, width;
        real pin, threshold, width;
        begin
            bit = 0.5 * (1.0 + tanh((pin - threshold) / width));
        end
    endfunction

    analog begin
        // TRIM CODE
        half = 0.5 * V(vdd, vss);
        code = 16.0 * bit(V(trim4, vss), half, sharpness) + 8.0 * bit(V(trim3, vss), half, sharpness)
             + 4.0 * bit(V(trim2, vss), half, sharpness) + 2.0 * bit(V(trim1, vss), half, sharpness)
             + bit(V(trim0, vss), half, sharpness);

        // POWER-DOWN
        enabled = bit(V(en, vss), half, sharpness);

        // OUTPUT
        delta = $temperature - t0;
        at_tap = v0 + slope * delta + curvature * delta * delta;
        target = enabled * ((1.0 + step * (code - 16.0)) * at_tap + offset);
        I(vout, vss) <+ (V(vout, vss) - target) / resistance;
    end
endmodule
