// AARIC logic: sequencer, band search, integral path, pump trim, lock watch and registers, with the fout/4 modulator.
module aaric_logic
    import aaric_dco_pkg::*, aaric_trim_pkg::*;
#(
    parameter int          M            = CELLS,         // matrix cells, 5 rows of Q
    parameter int          CODE_BITS    = $clog2(M + 1),
    parameter logic [3:0]  NDIV         = 4'd15,
    parameter logic        MANUAL       = 1'b0,
    parameter logic        OPEN_LOOP    = 1'b0,
    parameter logic        START_LOCKED = 1'b0,
    parameter logic [15:0] PRESET_BAND  = 16'(BAND_750),
    parameter logic [11:0] PRESET_FINE  = 12'h500,
    parameter logic [31:0] TRIMS        = TRIM_TABLE,
    parameter logic [63:0] FRACTIONS    = STEP_IN_FINE,
    parameter logic [9:0]  CODES        = CODES_PER_STEP,
    parameter logic [7:0]  SETTLE       = 8'd16
) (
    // CLOCKS AND RESET
    input  logic           ref_clk,
    input  logic           div,
    input  logic           ck4,
    input  logic           rst_n,

    // LOOP
    input  logic           early,
    output logic [M-1:0]   coarse_en,
    output logic [9:0]     fine_en,
    output logic [3:0]     cp_trim,
    output logic [2:0]     p,
    output logic           cp_en,
    output logic           vp_hold,
    output logic           bias_en,

    // SOC
    input  logic [3:0]     reg_address,
    input  logic [15:0]    reg_write_data,
    input  logic           reg_write,
    output logic [15:0]    reg_read_data,
    output logic           lock,
    output logic           cal_failed
);

    localparam int COUNT_BITS = 12;
    localparam int GROUP_BITS = 3;

    // RESETS
    logic ref_rst_n, ck4_rst_n, div_rst_n;

    reset_sync ref_reset (.clk(ref_clk), .rst_n, .rst_n_out(ref_rst_n));
    reset_sync ck4_reset (.clk(ck4), .rst_n, .rst_n_out(ck4_rst_n));
    reset_sync div_reset (.clk(div), .rst_n, .rst_n_out(div_rst_n));

    // DETECTOR DECISION
    // The sampling flop's output settles about 0.3 ns after the reference edge,
    // and later near zero skew, on the edge that clocks this logic. It is taken
    // once on the falling edge, so that every consumer reads one copy a cycle on.
    logic early_held;

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) early_held <= 1'b0;
        else            early_held <= early;
    end

    // REGISTERS
    logic [3:0]           ndiv, k_acquire, k_lock, reversals;
    logic                 manual, open_loop, start_locked, new_ndiv, restart;
    logic [CODE_BITS-1:0] preset_band, coarse;
    logic [11:0]          preset_fine;
    logic [7:0][3:0]      trims;
    logic [7:0][7:0]      fractions;
    logic [9:0]           codes_per_step;
    logic [7:0]           settle_cycles;
    logic [2:0]           phase;
    logic [15:0]          accumulator;
    logic                 gear;

    registers #(
        .CODE_BITS(CODE_BITS), .NDIV(NDIV), .MANUAL(MANUAL), .OPEN_LOOP(OPEN_LOOP),
        .START_LOCKED(START_LOCKED), .PRESET_BAND(PRESET_BAND), .PRESET_FINE(PRESET_FINE),
        .TRIMS(TRIMS), .FRACTIONS(FRACTIONS), .CODES_PER_STEP(CODES), .SETTLE(SETTLE)
    ) register_block (
        .clk(ref_clk), .rst_n(ref_rst_n), .address(reg_address), .write_data(reg_write_data),
        .write(reg_write), .read_data(reg_read_data),
        .lock, .cal_failed, .gear, .phase, .band(coarse), .fine(accumulator[15:4]),
        .ndiv, .manual, .open_loop, .start_locked, .new_ndiv, .restart, .preset_band, .preset_fine,
        .trims, .fractions, .k_acquire, .k_lock, .reversals, .codes_per_step, .settle_cycles
    );

    // SEQUENCER
    logic search_start, preset_load, loop_on, dither, lost_count, lost_run;
    logic search_done, search_failed;

    sequencer start_up (
        .clk(ref_clk), .rst_n(ref_rst_n), .settle_cycles, .manual, .open_loop, .new_ndiv, .restart,
        .lost_count, .search_done, .search_failed, .search_start, .preset_load,
        .bias_en, .vp_hold, .cp_en, .loop_on, .dither, .cal_failed, .phase
    );

    // BAND SEARCH
    logic                  search_window, search_load, search_busy, delivered, fine_valid;
    logic [CODE_BITS-1:0]  search_code;
    logic [COUNT_BITS-1:0] fine_count;

    band_search #(.CODE_BITS(CODE_BITS), .CODE_MAX(M), .COUNT_BITS(COUNT_BITS)) search (
        .clk(ref_clk), .rst_n(ref_rst_n), .start(search_start), .ndiv, .codes_per_step, .delivered,
        .count(fine_count), .count_valid(fine_valid), .window(search_window), .load(search_load),
        .code(search_code), .busy(search_busy), .done(search_done), .failed(search_failed)
    );

    // INTEGRAL PATH
    // The search starts every band at the middle of the fine row, with the
    // acquiring gain, and the loop starts from where the search left it.
    logic                 req, ack, clamped, band_move;
    logic [CODE_BITS-1:0] word_coarse;
    logic [11:0]          word_fine;

    integral #(.CODE_BITS(CODE_BITS), .CODE_MAX(M), .GROUP_BITS(GROUP_BITS)) integral_path (
        .clk(ref_clk), .rst_n(ref_rst_n), .enable(loop_on), .load(search_load || preset_load), .reacquire(lost_run), .early(early_held),
        .preset_coarse(search_load ? search_code : preset_band),
        .preset_fine(search_load ? 12'h500 : preset_fine),
        .preset_gear(search_load ? 1'b0 : start_locked),
        .k_acquire, .k_lock, .reversals_to_lock(reversals), .fractions,
        .ack, .req, .word_coarse, .word_fine, .coarse, .accumulator, .gear, .clamped, .band_move, .delivered
    );

    // PUMP TRIM
    assign cp_trim = trims[coarse[CODE_BITS-1 -: GROUP_BITS]];
    assign p       = ndiv[2:0];

    // LOCK
    logic                  div_window, div_valid;
    logic [COUNT_BITS-1:0] div_count;

    lock_detect #(.COUNT_BITS(COUNT_BITS)) lock_watch (
        .clk(ref_clk), .rst_n(ref_rst_n), .active(loop_on), .early(early_held), .gear, .band_move,
        .div_window, .div_count, .div_valid, .lock, .lost_count, .lost_run
    );

    window_count #(.WIDTH(COUNT_BITS)) divided_count (
        .clk(div), .rst_n(div_rst_n), .read_clk(ref_clk), .read_rst_n(ref_rst_n),
        .window(div_window), .count(div_count), .valid(div_valid)
    );

    // FOUT/4 DOMAIN
    logic dither_on;

    synchronizer dither_sync (.clk(ck4), .rst_n(ck4_rst_n), .d(dither), .q(dither_on));

    window_count #(.WIDTH(COUNT_BITS)) search_count (
        .clk(ck4), .rst_n(ck4_rst_n), .read_clk(ref_clk), .read_rst_n(ref_rst_n),
        .window(search_window), .count(fine_count), .valid(fine_valid)
    );

    sdm #(.M(M), .CODE_BITS(CODE_BITS)) modulator (
        .clk(ck4), .rst_n(ck4_rst_n), .enable(dither_on), .req, .word_coarse, .word_fine,
        .ack, .count(), .fine_en, .coarse_en
    );

endmodule
