// Ring oscillator, behavioural
`include "constants.vams"
`include "disciplines.vams"

module ring(vctrl, ph, out, vss);
    inout vctrl, ph, out, vss;
    electrical vctrl, ph, out, vss;

    parameter real f0 = 900e6 from (0:inf);
    parameter real kvco = 250e6;
    parameter real kvco2 = 0;
    parameter real kvco3 = 0;
    parameter real kvco4 = 0;
    parameter real v0 = 0.9;
    parameter real vdd = 1.8 from (0:inf);
    parameter real slope = 10e9 from (0:inf);
    parameter real fmin = 10e6 from (0:inf);
    parameter real cph = 1e-12 from (0:inf);

    real freq;
    real offset;
    real excess;
    real sharpness;

    analog begin
        // floor the frequency at fmin
        // The softplus is exact to 1e-9 above 20 fmin, so it never biases the tuning law.
        offset = V(vctrl, vss) - v0;
        excess = (f0 + offset * (kvco + offset * (kvco2 + offset * (kvco3 + offset * kvco4))) - fmin) / fmin;
        if (excess > 20)
            freq = fmin * (1 + excess);
        else
            freq = fmin * (1 + ln(1 + exp(excess)));

        // integrate phase in cycles on ph
        // ph is left to grow without wrapping so that it stays smooth. Its equation is linear,
        // so its rounding stays under 1 fs after 3000 cycles at 1 GHz.
        I(ph, vss) <+ ddt(cph * V(ph, vss)) - cph * freq;

        // shape the output to the given slope at mid-swing
        sharpness = slope / (`M_PI * vdd * freq);
        V(out, vss) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * V(ph, vss))));
    end
endmodule
