// essrx channel model
`include "disciplines.vams"
`include "constants.vams"

// Smooth logic level of a pin, 0 to 1 around half the supply
`define LEVEL(v, supply) (0.5 * (1.0 + tanh(((v) - 0.5 * (supply)) / 0.02)))

// TIA: second-order transimpedance per range with output limiting
module essrx_tia(inp, inn, outp, outn, range);
    inout inp, inn, outp, outn, range;
    electrical inp, inn, outp, outn, range;
    electrical level, slope, lag, lagslope;

    parameter real zt_fast = 30e3 from (0:inf);
    parameter real f0_fast = 400e6 from (0:inf);
    parameter real q_fast = 0.7 from (0:inf);
    parameter real zt_slow = 90e3 from (0:inf);
    parameter real f0_slow = 150e6 from (0:inf);
    parameter real q_slow = 0.7 from (0:inf);
    parameter real tau_fast = 1e-12 from (0:inf);
    parameter real tau_slow = 1e-12 from (0:inf);
    parameter real vlimit_fast = 0.6 from (0:inf);
    parameter real vlimit_slow = 0.6 from (0:inf);
    parameter real vcm = 0.7;
    parameter real rin = 1.0 from (0:inf);
    parameter real vdd = 1.2 from (0:inf);

    real slow, zt, w0, q, tau, vlimit, current, vod;

    analog begin
        // range pin selects the parameter set
        slow = `LEVEL(V(range), vdd);
        zt = zt_fast + slow * (zt_slow - zt_fast);
        w0 = `M_TWO_PI * (f0_fast + slow * (f0_slow - f0_fast));
        q = q_fast + slow * (q_slow - q_fast);
        tau = tau_fast + slow * (tau_slow - tau_fast);
        vlimit = vlimit_fast + slow * (vlimit_slow - vlimit_fast);

        // input as a small sense resistance between the two inputs
        current = V(inp, inn) / rin;
        I(inp, inn) <+ current;

        // zt * i = y + y' / (w0 q) + y'' / w0^2, with slope = y' / w0
        I(slope) <+ V(slope) - ddt(V(level)) / w0;
        I(level) <+ V(level) + V(slope) / q + ddt(V(slope)) / w0 - zt * current;

        // delay of the second-order Pade all-pass, 1 - s tau / (1 + s tau / 2 + (s tau)^2 / 12)
        I(lagslope) <+ V(lagslope) - tau * ddt(V(lag));
        I(lag) <+ V(lag) + 0.5 * V(lagslope) + tau / 12 * ddt(V(lagslope)) - V(level);

        // limit the differential output
        vod = vlimit * tanh((V(level) - V(lagslope)) / vlimit);
        V(outp) <+ vcm + 0.5 * vod;
        V(outn) <+ vcm - 0.5 * vod;
    end
endmodule

// post-amplifier branch: gain with two poles, out through the branch load
module essrx_postamp(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical first, second, lag, lagslope;

    parameter real gain = 4.5 from (0:inf);
    parameter real f1 = 600e6 from (0:inf);
    parameter real f2 = 1.5e9 from (0:inf);
    parameter real tau = 1e-12 from (0:inf);
    parameter real rload = 1.2e3 from (0:inf);
    parameter real vcm = 1.0;

    analog begin
        // one RC section per pole
        I(first) <+ V(first) + ddt(V(first)) / (`M_TWO_PI * f1) - gain * V(inp, inn);
        I(second) <+ V(second) + ddt(V(second)) / (`M_TWO_PI * f2) - V(first);

        // delay of the second-order Pade all-pass
        I(lagslope) <+ V(lagslope) - tau * ddt(V(lag));
        I(lag) <+ V(lag) + 0.5 * V(lagslope) + tau / 12 * ddt(V(lagslope)) - V(second);

        // each side through its load
        I(outp) <+ (V(outp) - vcm - 0.5 * (V(second) - V(lagslope))) / rload;
        I(outn) <+ (V(outn) - vcm + 0.5 * (V(second) - V(lagslope))) / rload;
    end
endmodule

// threshold DAC: 7-bit offset-binary code steering unit currents
module essrx_dac(d6, d5, d4, d3, d2, d1, d0, busy, outp, outn);
    inout d6, d5, d4, d3, d2, d1, d0, busy, outp, outn;
    electrical d6, d5, d4, d3, d2, d1, d0, busy, outp, outn;

    parameter real lsb = 0.625e-6 from (0:inf);
    parameter real vddd = 1.2 from (0:inf);

    real code, held;

    analog begin
        code = 64 * `LEVEL(V(d6), vddd) + 32 * `LEVEL(V(d5), vddd) + 16 * `LEVEL(V(d4), vddd)
            + 8 * `LEVEL(V(d3), vddd) + 4 * `LEVEL(V(d2), vddd) + 2 * `LEVEL(V(d1), vddd)
            + `LEVEL(V(d0), vddd);

        // The half cell sinks from outn while busy is high and from outp after the search.
        held = `LEVEL(V(busy), vddd);
        I(outp) <+ lsb * (code + 0.5 * (1.0 - held));
        I(outn) <+ lsb * (127.0 - code + 0.5 * held);
    end
endmodule

// comparator: a stage with one pole on a limited input range, a sharp decision on its
// sign, then three equal poles for the delay of the later stages and the TDC buffer
module essrx_comparator(inp, inn, out);
    inout inp, inn, out;
    electrical inp, inn, out;
    electrical stage, chain1, chain2, chain3;

    parameter real gain = 2000 from (0:inf);
    parameter real fpole = 500e6 from (0:inf);
    parameter real linear = 0.1 from (0:inf);
    parameter real tchain = 1e-12 from (0:inf);
    parameter real voffset = 0.0;
    parameter real vddd = 1.2 from (0:inf);

    real swing, decision;

    analog begin
        swing = 0.5 * vddd;

        // The stage follows its input within +-linear and the decision has the
        // whole DC gain about the trip point.
        I(stage) <+ V(stage) + ddt(V(stage)) / (`M_TWO_PI * fpole)
            - swing * tanh((V(inp, inn) - voffset) / linear);
        decision = swing * tanh(V(stage) * gain * linear / (swing * swing));
        I(chain1) <+ V(chain1) + tchain * ddt(V(chain1)) - decision;
        I(chain2) <+ V(chain2) + tchain * ddt(V(chain2)) - V(chain1);
        I(chain3) <+ V(chain3) + tchain * ddt(V(chain3)) - V(chain2);
        V(out) <+ swing + V(chain3);
    end
endmodule
