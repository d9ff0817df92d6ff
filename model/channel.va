// ----------------------------------------------------------------------------
// channel.va: behavioural model of the recording channel
// ----------------------------------------------------------------------------
// Continuous-time only (OpenVAF): every filter is a ddt() on an internal node,
// and the trim pins are read through a smooth threshold, so there is no event.
// Signal voltages are taken against vcm. The parameters are fitted per corner
// from block simulations (benches/model.py).
//
// Settle mode: while rst is high the high-pass states follow their inputs
// within FRST's time constant and the shelf is cleared, so the output sits at
// vcm; released, the channel is in band at once. The supply reaches the output
// through the first stage's summing node as the signal does, so it enters as
// ksup times vdd added to the input; its dc part is removed by the high-pass.
//
// Each internal node's equation is written as a current through GNODE: at 1 S
// the high-pass states carried ddt() terms of up to 0.06 F, whose rounding
// stopped every transient at ngspice's default abstol ("Timestep too small").

`include "constants.vams"
`include "disciplines.vams"

module channel(vdd, vss, in, vcm, out, rst, t4, t3, t2, t1, t0);
    inout vdd, vss, in, vcm, out, rst, t4, t3, t2, t1, t0;
    electrical vdd, vss, in, vcm, out, rst, t4, t3, t2, t1, t0;

    // input, noise and first stage
    electrical x, l1, y1, o1;
    // second stage and buffer
    electrical l2, o2, o3;

    // first stage
    parameter real cin         = 10.3e-12 from (0:inf);   // input capacitance, C1 in series with the virtual ground
    parameter real g1          = 99.5     from (0:inf);   // midband gain, C1 over C2 less the loop's error
    parameter real fl1         = 100      from (0:inf);   // high-pass corner, pseudo-resistor across C2
    parameter real shelf_pole  = 20e3     from (0:inf);   // gain shelf below the closed-loop pole
    parameter real shelf_zero  = 30e3     from (0:inf);
    parameter real f1          = 900e3    from (0:inf);   // closed-loop pole, loaded by stage 2

    // second stage
    parameter real g2          = 10       from (0:inf);   // midband gain, C3 over C4
    parameter real fl2         = 3        from (0:inf);   // high-pass corner, pseudo-resistor across C4
    parameter real f2          = 58e3     from (0:inf);   // closed-loop pole at the nominal code: the upper corner
    parameter real alpha       = 0.5      from (0:2];     // f2 against the trim current, as a power
    parameter real fz2         = 900e3    from (0:inf);   // feed-forward zero through C4
    parameter real dac_base    = 14       from (0:inf);   // DAC units at code 0; each code adds one
    parameter real code_nom    = 11       from [0:31];

    // buffer
    parameter real fb          = 2.9e6    from (0:inf);   // closed-loop pole on the 2 pF sampling load

    // noise, referred to the input
    parameter real vn_white    = 20e-9    from [0:inf);   // V/sqrt(Hz)
    parameter real vn_flicker  = 1e-12    from [0:inf);   // V^2 at 1 Hz, falling as 1/f

    // supply to output, referred to the input
    parameter real ksup        = 0.05    from (-inf:inf); // input-referred vdd coupling, V/V

    // output swing and supply
    parameter real swing_low   = 0.3      from [0:inf);   // lowest output above vss
    parameter real swing_high  = 0.3      from [0:inf);   // highest output below vdd
    parameter real softness    = 0.01     from (0:inf);   // width of the limiter's knee
    parameter real idd         = 40e-6    from [0:inf);   // supply current

    real code, ratio, w2, lo, hi, v, settle;

    localparam real GNODE = 1e-9;
    localparam real FRST = 10e6;    // the high-pass states' corner in settle mode

    // smooth 0 or 1 of a static trim pin
    analog function real pin;
        input level, supply;
        real level, supply;
        pin = 1 / (1 + exp(-(level - supply / 2) / 0.05));
    endfunction

    // softplus, exp() kept finite
    analog function real knee;
        input z, width;
        real z, width;
        knee = (z > 30 * width) ? z : width * ln(1 + exp(z / width));
    endfunction

    analog begin
        // trim code and stage 2's pole
        code = 16 * pin(V(t4, vss), V(vdd, vss)) + 8 * pin(V(t3, vss), V(vdd, vss))
             + 4 * pin(V(t2, vss), V(vdd, vss)) + 2 * pin(V(t1, vss), V(vdd, vss))
             + pin(V(t0, vss), V(vdd, vss));
        ratio = (dac_base + code) / (dac_base + code_nom);
        w2 = `M_TWO_PI * f2 * pow(ratio, alpha);

        // settle pin, 0 or 1
        settle = pin(V(rst, vss), V(vdd, vss));

        // input capacitance and supply current
        I(in, vcm) <+ cin * ddt(V(in, vcm));
        I(vdd, vss) <+ idd;

        // input-referred noise in series with the input
        I(x, vcm) <+ GNODE * (V(x, vcm) - V(in, vcm) - ksup * V(vdd, vss));
        I(x, vcm) <+ white_noise(GNODE * GNODE * vn_white * vn_white, "amplifier");
        I(x, vcm) <+ flicker_noise(GNODE * GNODE * vn_flicker, 1, "amplifier_flicker");

        // first stage: high-pass, shelf, closed-loop pole, inverting gain g1;
        // in settle mode l1 follows x and y1 is cleared
        I(l1, vcm) <+ GNODE * ((1 + settle * FRST / fl1) * V(l1, x) + ddt(V(l1, vcm)) / (`M_TWO_PI * fl1));
        I(y1, vcm) <+ GNODE * ((1 + settle * FRST / shelf_pole) * V(y1, vcm) + ddt(V(y1, vcm)) / (`M_TWO_PI * shelf_pole)
                             - V(x, l1) - ddt(V(x, l1)) / (`M_TWO_PI * shelf_zero));
        I(o1, vcm) <+ GNODE * (V(o1, vcm) + ddt(V(o1, vcm)) / (`M_TWO_PI * f1) + g1 * V(y1, vcm));

        // second stage: high-pass, closed-loop pole w2 with its zero, inverting gain g2;
        // in settle mode l2 follows o1
        I(l2, vcm) <+ GNODE * ((1 + settle * FRST / fl2) * V(l2, o1) + ddt(V(l2, vcm)) / (`M_TWO_PI * fl2));
        I(o2, vcm) <+ GNODE * (V(o2, vcm) + ddt(V(o2, vcm)) / w2
                             + g2 * (V(o1, l2) + ddt(V(o1, l2)) / (`M_TWO_PI * fz2)));

        // buffer
        I(o3, vcm) <+ GNODE * (V(o3, vcm) + ddt(V(o3, vcm)) / (`M_TWO_PI * fb) - V(o2, vcm));

        // output within its swing
        lo = swing_low;
        hi = V(vdd, vss) - swing_high;
        v = V(vcm, vss) + V(o3, vcm);
        V(out, vss) <+ lo + knee(v - lo, softness) - knee(v - hi, softness);
    end
endmodule
