`timescale 1ps / 1fs
// Event-driven twin of the loop around the logic: the DCO on the period equation of the
// model, the divider, the prescaler, the PFD with the pump into its resistor, and the
// sampling flop. Phase advances exactly between events, so a run of tens of
// microseconds takes a fraction of a second.
module pll_twin #(
    parameter int M = 255
) (
    input  logic         ref_clk,
    input  logic [M-1:0] coarse_en,
    input  logic [9:0]   fine_en,
    input  logic [3:0]   cp_trim,
    input  logic [2:0]   p,
    input  logic         cp_en,
    input  logic         vp_hold,
    input  logic         bias_en,
    output logic         div,
    output logic         ck4,
    output logic         early
);

    // PARAMETERS OF THE CORNER
    // Set by the bench before reset is released; scale moves Tmax for drift and jumps.
    real tmax      = 3.75e-9;   // s, every cell off
    real beta      = 0.11;      // matrix cell over the main stage current
    real beta_fine = 0.025;     // one fine cell over the main stage current
    real kdp       = 0.42e9;    // Hz/V
    real scale     = 1.0;

    // PUMP
    // Currents at trims 0 and 15 and the resistor are those of the pump model in
    // model/blocks.spice, at typical.
    localparam real IUP0  = 28.0e-6;
    localparam real IUP15 = 197.9e-6;
    localparam real IDN0  = 26.2e-6;
    localparam real IDN15 = 197.8e-6;
    localparam real RZ    = 3.44e3;

    // DELAYS, ps
    // Assumed round figures, not measured on the transistor blocks: the enables reach
    // the ring after their drivers, div and ck4 leave after their flops, the PFD
    // resets both pulses once both are up, and the sampling flop's output follows
    // the reference edge.
    localparam real ENABLE_DELAY = 300.0;
    localparam real DIV_DELAY    = 400.0;
    localparam real CK4_DELAY    = 200.0;
    localparam real PFD_RESET    = 150.0;
    localparam real FLOP_DELAY   = 100.0;

    // ENABLES AT THE RING
    logic [M-1:0] matrix = '0;
    logic [9:0]   row = '0;

    always @(coarse_en) matrix <= #(ENABLE_DELAY) coarse_en;
    always @(fine_en)   row    <= #(ENABLE_DELAY) fine_en;

    // Cell k of either row sits in stage k mod 5, as the thermometer code fills row by row.
    function automatic real code_frequency(input logic [M-1:0] cells, input logic [9:0] fine);
        real delay_sum;
        delay_sum = 0.0;
        for (int stage = 0; stage < 5; stage++) begin
            int n, m;
            n = 0;
            m = 0;
            for (int k = stage; k < M; k += 5) n += cells[k];
            for (int k = stage; k < 10; k += 5) m += fine[k];
            delay_sum += 1.0 / (1.0 + beta * n + beta_fine * m);
        end
        return 5.0 / (tmax * scale * delay_sum);
    endfunction

    // PFD AND PUMP
    logic up = 1'b0, dn = 1'b0;
    logic pump_on;

    assign pump_on = bias_en && cp_en && !vp_hold;

    always @(posedge ref_clk) if (pump_on) up <= 1'b1;
    always @(posedge div)     if (pump_on) dn <= 1'b1;
    always @(posedge up or posedge dn) begin
        if (up && dn) begin
            #(PFD_RESET);
            up = 1'b0;
            dn = 1'b0;
        end
    end
    always @(negedge pump_on) begin
        up = 1'b0;
        dn = 1'b0;
    end

    // The pump's charge leaves through the resistor, so VP integrated over time is
    // the current times the resistor times the pulse width, as here.
    function automatic real vp();
        return RZ * ((up ? IUP0 + (IUP15 - IUP0) / 15.0 * cp_trim : 0.0)
                   - (dn ? IDN0 + (IDN15 - IDN0) / 15.0 * cp_trim : 0.0));
    endfunction

    // OSCILLATOR
    // highest is the peak of the whole frequency, code and VP together, which a
    // long UP pulse in acquisition lifts well above the code's own peak.
    real     f_code = 0.0, f_total = 0.0, highest = 0.0, highest_code = 0.0;
    event    changed, tick;

    function automatic void update();
        f_code = code_frequency(matrix, row);
        // The ring can't run backwards: a long DN pulse at a low code stops at a tenth.
        f_total = f_code + kdp * vp();
        if (f_total < 0.1 * f_code) f_total = 0.1 * f_code;
        if (f_code > highest_code) highest_code = f_code;
        if (f_total > highest) highest = f_total;
    endfunction

    always @(matrix or row or up or dn or cp_trim) begin
        update();
        -> changed;
    end

    task automatic rescale(input real value);
        scale = value;
        update();
        -> changed;
    endtask

    // Each crossing of a whole cycle is a rising edge of the ring's output.
    initial begin
        real     phase, frequency;
        realtime last;
        phase = 0.0;
        last = 0.0;
        #0;
        update();
        frequency = f_total;
        forever begin
            fork : next_edge
                #((1.0 - phase) / frequency * 1.0e12);
                @changed;
            join_any
            disable next_edge;
            phase += frequency * ($realtime - last) * 1.0e-12;
            last = $realtime;
            frequency = f_total;
            if (phase >= 1.0 - 1.0e-6) begin
                phase -= 1.0;
                -> tick;
            end
        end
    end

    // DIVIDER AND PRESCALER
    // The divider is high for the first half of its N cycles; the prescaler is fout/4.
    int   cycles = 0;
    int   ratio;
    logic div_d = 1'b0, ck4_d = 1'b0;
    int   quarter = 0;

    assign ratio = 8 + p;

    always @(tick) begin
        cycles = (cycles + 1 >= ratio) ? 0 : cycles + 1;
        div_d = cycles < ratio / 2;
        quarter = (quarter + 1) % 4;
        ck4_d = quarter < 2;
    end

    assign #(DIV_DELAY) div = div_d;
    assign #(CK4_DELAY) ck4 = ck4_d;

    // Shortest fout/4 period, the one that the modulator's domain must be timed at.
    // The first period is skipped, because the prescaler starts a ring cycle in.
    realtime ck4_last = 0.0, ck4_shortest = 0.0;
    int      ck4_edges = 0;

    always @(posedge ck4) begin
        if (ck4_edges >= 2 && (ck4_shortest == 0.0 || $realtime - ck4_last < ck4_shortest))
            ck4_shortest = $realtime - ck4_last;
        ck4_last = $realtime;
        ck4_edges++;
    end

    // SAMPLING FLOP
    // early is high when div has already risen at the reference edge.
    initial early = 1'b0;
    always @(posedge ref_clk) early <= #(FLOP_DELAY) div;

endmodule
