`include "constants.vams"
`include "disciplines.vams"

module dco(n1, n2, n3, n4, n5, m1, m2, m3, m4, m5, vp, vmid, div, ck4, ph);
    input n1, n2, n3, n4, n5;     // matrix cells on in each stage, 1 V a cell
    input m1, m2, m3, m4, m5;     // fine cells on in each stage, 1 V a cell
    input vp, vmid;
    output div, ck4;
    inout ph;                     // phase in DCO cycles
    electrical n1, n2, n3, n4, n5, m1, m2, m3, m4, m5, vp, vmid, div, ck4, ph;

    parameter real tmax = 2.381e-9 from (0:inf);
    parameter real beta = 0.11 from [0:inf);
    parameter real beta_fine = 0.0275 from [0:inf);
    parameter real kdp = 0.45e9;                    // Hz/V
    parameter integer ndiv = 15 from [1:inf);
    parameter real vdd = 1.8 from (0:inf);
    parameter real phase0 = 0.0;                    // DCO cycles at t = 0
    parameter real sharpness = 4.0 from (0:inf);
    parameter real rout = 100.0 from (0:inf);

    real delay_sum, frequency, running, scale;

    analog begin
        // STAGE DELAYS
        delay_sum = 1.0 / (1.0 + beta * V(n1) + beta_fine * V(m1))
                  + 1.0 / (1.0 + beta * V(n2) + beta_fine * V(m2))
                  + 1.0 / (1.0 + beta * V(n3) + beta_fine * V(m3))
                  + 1.0 / (1.0 + beta * V(n4) + beta_fine * V(m4))
                  + 1.0 / (1.0 + beta * V(n5) + beta_fine * V(m5));
        frequency = 5.0 / (tmax * delay_sum) + kdp * (V(vp) - V(vmid));

        // PHASE
        // The operating point pins the phase to phase0 through a conductance that
        // vanishes once time starts, because a bare integrator has no DC solution.
        running = ($abstime > 0.0) ? 1.0 : 0.0;
        scale = 1e-12;
        I(ph) <+ scale * ddt(V(ph));
        I(ph) <+ (1.0 - running) * 1e-3 * (V(ph) - phase0) - running * scale * frequency;

        // CLOCKS
        // Each clock is a tanh of a sine of its own phase, with the gain scaled by
        // the division so that every edge has the same slope in time. The ring's
        // own edges are the phase's whole cycles, so no waveform at fout is made.
        I(div) <+ (V(div) - 0.5 * vdd * (1.0 + tanh(sharpness * ndiv * sin(`M_TWO_PI * V(ph) / ndiv)))) / rout;
        I(ck4) <+ (V(ck4) - 0.5 * vdd * (1.0 + tanh(sharpness * 4.0 * sin(`M_TWO_PI * V(ph) / 4.0)))) / rout;
    end
endmodule
