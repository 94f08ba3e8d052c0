`timescale 1ps / 1ps
// Integral path and modulator as ngspice d_cosim sees them, with presets from plusargs.
module cosim_top #(
    parameter int M = 255
) (
    input  logic [3:0]  pins,           // ref, early, ck4, rst_n
    output logic [9:0]  fine_en,
    output logic [31:0] coarse_en_0,    // cells 31 to 0
    output logic [31:0] coarse_en_1,
    output logic [31:0] coarse_en_2,
    output logic [31:0] coarse_en_3,
    output logic [31:0] coarse_en_4,
    output logic [31:0] coarse_en_5,
    output logic [31:0] coarse_en_6,
    output logic [31:0] coarse_en_7,    // cells 255 to 224
    output logic [9:0]  control,        // cp_trim[3:0], p[2:0], cp_en, vp_hold, bias_en
    output logic [15:0] fine_word,
    output logic [1:0]  status          // gear, clamped
);

    // The Icarus shim of d_cosim carries at most 32 bits a port, so the matrix
    // enables leave in eight fixed slices and not as one vector.

    logic ref_clk, early, ck4, rst_n;
    assign {ref_clk, early, ck4, rst_n} = pins;

    // PRESETS
    logic [7:0]  preset_coarse = 8'd35;
    logic [11:0] preset_fine   = 12'h2e0;
    logic        preset_gear   = 1'b0;
    logic [3:0]  trim          = 4'd8;
    logic [2:0]  p             = 3'd7;
    logic        hold          = 1'b0;    // keeps the pump off, for open-loop runs

    initial begin
        integer value;
        real    fine;
        if ($value$plusargs("coarse=%d", value)) preset_coarse = 8'(value);
        if ($value$plusargs("fine=%f", fine))    preset_fine = 12'($rtoi(fine * 256.0 + 0.5));
        if ($value$plusargs("gear=%d", value))   preset_gear = value != 0;
        if ($value$plusargs("trim=%d", value))   trim = 4'(value);
        if ($value$plusargs("ndiv=%d", value))   p = 3'(value - 8);
        if ($value$plusargs("hold=%d", value))   hold = value != 0;
    end

    // START
    logic bias_en, cp_en;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en <= 1'b0;
            cp_en   <= 1'b0;
        end else begin
            bias_en <= 1'b1;
            cp_en   <= bias_en && !hold;
        end
    end

    // The flops hold x until the first reset edge reaches them, so the wrapper
    // compares with === and drives defined levels into the bridges from t = 0.
    logic pump_on, bias_on;
    assign pump_on = (cp_en === 1'b1);
    assign bias_on = (bias_en === 1'b1);
    assign control = {trim, p, pump_on, !pump_on, bias_on};

    // INTEGRAL PATH AND MODULATOR
    logic         req, ack, gear, clamped;
    logic [7:0]   word_coarse;
    logic [11:0]  word_fine;
    logic [9:0]   fine_cells;
    logic [M-1:0] cells;

    integral path (
        .clk(ref_clk), .rst_n, .enable(cp_en), .load(1'b0), .early,
        .preset_coarse, .preset_fine, .preset_gear,
        .ack, .req, .word_coarse, .word_fine, .accumulator(fine_word), .gear, .clamped
    );

    sdm #(.M(M)) modulator (
        .clk(ck4), .rst_n, .enable(1'b1), .req, .word_coarse, .word_fine,
        .ack, .count(), .fine_en(fine_cells), .coarse_en(cells)
    );

    assign status = {gear, clamped};

    // START-UP CODES
    // Until the modulator has taken its first word, the enables come straight from
    // the presets, so the DCO starts at its preset frequency and not all-off.
    logic         delivered;
    logic [3:0]   preset_whole;
    logic [255:0] matrix;

    assign preset_whole = preset_fine[11:8];

    always_ff @(posedge ck4 or negedge rst_n) begin
        if (!rst_n)   delivered <= 1'b0;
        else if (ack) delivered <= 1'b1;
    end

    always_comb begin
        if (delivered === 1'b1) begin
            matrix  = 256'(cells);
            fine_en = fine_cells;
        end else begin
            for (int k = 0; k < 256; k++) matrix[k] = (k < M) && (k < preset_coarse);
            for (int k = 0; k < 10; k++)  fine_en[k] = (k < preset_whole);
        end
    end

    // MATRIX SLICES
    assign {coarse_en_7, coarse_en_6, coarse_en_5, coarse_en_4,
            coarse_en_3, coarse_en_2, coarse_en_1, coarse_en_0} = matrix;

endmodule
