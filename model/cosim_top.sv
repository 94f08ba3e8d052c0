`timescale 1ps / 1ps
// aaric_logic as ngspice d_cosim sees it, started from a preset band and word or from reset.
module cosim_top #(
    parameter int         M             = 255,
    parameter logic [7:0] PRESET_COARSE = 8'd82,
    parameter logic [11:0] PRESET_FINE  = 12'h500,   // 4 integer, 8 fractional bits
    parameter logic       START_LOCKED  = 1'b0,      // 1 starts the integral path at the lock gain
    parameter logic [3:0] TRIM          = 4'd8,      // pump trim of every band group
    parameter logic [3:0] NDIV          = 4'd15,
    parameter logic       OPEN_LOOP     = 1'b0,      // pump off and VP held, the word frozen
    parameter logic       MANUAL        = 1'b1,      // 0 runs the bias settle and band search
    parameter logic [7:0] SETTLE        = 8'd0,
    parameter logic [31:0] TRIMS        = {8{TRIM}},
    parameter logic [3:0] START_WHOLE   = PRESET_FINE[11:8],  // fine cells on until the first word
    parameter int         RUN_AT        = 0          // ps; above 0, a clock burst from here takes a manual start into its run phase
) (
    input  logic [4:0]  pins,           // ref, div, early, ck4, rst_n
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
    output logic [2:0]  status          // lock, gear, clamped
);

    // The Icarus shim of d_cosim carries at most 32 bits a port, so the matrix
    // enables leave in eight fixed slices and not as one vector.

    logic ref_pin, div, early, ck4_pin, rst_n;
    assign {ref_pin, div, early, ck4_pin, rst_n} = pins;

    // RUN-PHASE START
    // With RUN_AT set, the logic's reference and fout/4 clocks come from a
    // burst of 100 ps cycles until the burst ends, and from the pins after it.
    // Five reference edges release the reset, pass the sequencer through its
    // bias state into its run phase with the preset loaded, and launch the
    // preset word; the fout/4 edges, 50 ps behind them so that no two domains
    // share an instant, carry the word through the modulator to the enables.
    // The pump then acts in full on the first reference edge that the pins
    // bring, and the ring already runs the dithered word. The bench ends the
    // burst before that edge, while both burst clocks are low.
    localparam int BURST_REF = 5;
    localparam int BURST_CK4 = 14;

    logic burst, burst_ref, burst_ck4, ref_clk, ck4;

    initial begin
        burst     = (RUN_AT > 0);
        burst_ref = 1'b0;
        burst_ck4 = 1'b0;
        if (RUN_AT > 0) begin
            #(RUN_AT);
            for (int k = 0; k < BURST_CK4; k++) begin
                if (k < BURST_REF) burst_ref = 1'b1;
                #25 burst_ref = 1'b0;
                #25 burst_ck4 = 1'b1;
                #25 burst_ck4 = 1'b0;
                #25;
            end
            burst = 1'b0;
        end
    end

    assign ref_clk = burst ? burst_ref : ref_pin;
    assign ck4     = burst ? burst_ck4 : ck4_pin;

    // LOGIC
    logic [M-1:0] cells;
    logic [9:0]   fine_cells;
    logic [3:0]   cp_trim;
    logic [2:0]   p;
    logic         cp_en, vp_hold, bias_en, lock;

    aaric_logic #(
        .M(M), .NDIV(NDIV), .MANUAL(MANUAL), .OPEN_LOOP(OPEN_LOOP), .START_LOCKED(START_LOCKED),
        .PRESET_BAND(16'(PRESET_COARSE)), .PRESET_FINE(PRESET_FINE), .TRIMS(TRIMS), .SETTLE(SETTLE)
    ) dut (
        .ref_clk, .div, .ck4, .rst_n, .early, .coarse_en(cells), .fine_en(fine_cells), .cp_trim, .p,
        .cp_en, .vp_hold, .bias_en, .reg_address(4'h1), .reg_write_data(16'h0000), .reg_write(1'b0),
        .reg_read_data(), .lock, .cal_failed()
    );

    // The flops hold x until the first reset edge reaches them, so the wrapper
    // compares with === and drives defined levels into the bridges from t = 0.
    logic pump_on, bias_on;
    assign pump_on = (cp_en === 1'b1);
    assign bias_on = (bias_en === 1'b1);
    assign control = {(^cp_trim === 1'bx) ? TRIM : cp_trim, NDIV[2:0], pump_on, !pump_on, bias_on};

    assign fine_word = dut.accumulator;
    assign status    = {lock === 1'b1, dut.gear, dut.integral_path.clamped};

    // START-UP CODES
    // In a manual start, until the modulator has taken its first word, the enables
    // come straight from the preset band and START_WHOLE fine cells, so the DCO
    // starts near its preset frequency and not all-off. START_WHOLE is the preset
    // word's integer part unless a bench starts the ring where an open-loop run
    // at another integer measured it.
    // The modulator's enables carry a word two fout/4 edges after its ack.
    logic         taken, delivered;
    logic [3:0]   preset_whole;
    logic [255:0] matrix;

    assign preset_whole = START_WHOLE;

    always_ff @(posedge ck4 or negedge rst_n) begin
        if (!rst_n) begin
            taken     <= 1'b0;
            delivered <= 1'b0;
        end else begin
            if (dut.ack) taken <= 1'b1;
            delivered <= taken;
        end
    end

    always_comb begin
        if (delivered === 1'b1 || !MANUAL) begin
            matrix  = 256'(cells);
            fine_en = fine_cells;
        end else begin
            for (int k = 0; k < 256; k++) matrix[k] = (k < M) && (k < PRESET_COARSE);
            for (int k = 0; k < 10; k++)  fine_en[k] = (k < preset_whole);
        end
    end

    // MATRIX SLICES
    assign {coarse_en_7, coarse_en_6, coarse_en_5, coarse_en_4,
            coarse_en_3, coarse_en_2, coarse_en_1, coarse_en_0} = matrix;

endmodule
