// Bang-bang integral path on the fine word, with geared gain and a held handover to the modulator.
module integral #(
    parameter int K_ACQUIRE = 3,
    parameter int K_LOCK    = 10,
    parameter int REVERSALS = 4,
    parameter int FINE_MAX  = 10    // cells in the fine row
) (
    input  logic        clk,        // reference
    input  logic        rst_n,
    input  logic        enable,
    input  logic        load,
    input  logic        early,
    input  logic [7:0]  preset_coarse,
    input  logic [11:0] preset_fine,   // 4 integer, 8 fractional bits
    input  logic        preset_gear,   // 1 starts at the lock gain
    input  logic        ack,
    output logic        req,
    output logic [7:0]  word_coarse,
    output logic [11:0] word_fine,
    output logic [15:0] accumulator,   // 4 integer, 12 fractional bits
    output logic        gear,
    output logic        clamped
);

    localparam int          FRACTION  = 12;
    localparam logic [15:0] TOP       = 16'(FINE_MAX << FRACTION);
    localparam logic [15:0] STEP_FAST = 16'(1 << (FRACTION - K_ACQUIRE));
    localparam logic [15:0] STEP_SLOW = 16'(1 << (FRACTION - K_LOCK));

    // ACCUMULATOR
    logic        primed;
    logic [7:0]  coarse;
    logic        early_last;
    logic        have_last;
    logic [2:0]  reversals;
    logic [15:0] reversal_value;

    logic [15:0] step;
    logic [16:0] raised, lowered, pair;
    logic        reversal, over, under;

    assign step     = gear ? STEP_SLOW : STEP_FAST;
    assign raised   = {1'b0, accumulator} + {1'b0, step};
    assign lowered  = {1'b0, accumulator} - {1'b0, step};
    assign under    = early && lowered[16];
    assign over     = !early && (raised > {1'b0, TOP});
    assign reversal = have_last && (early != early_last);
    assign pair     = {1'b0, reversal_value} + {1'b0, accumulator};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            primed         <= 1'b0;
            coarse         <= 8'd0;
            accumulator    <= 16'd0;
            gear           <= 1'b0;
            clamped        <= 1'b0;
            early_last     <= 1'b0;
            have_last      <= 1'b0;
            reversals      <= 3'd0;
            reversal_value <= 16'd0;
        end else if (load || !primed) begin
            primed         <= 1'b1;
            coarse         <= preset_coarse;
            accumulator    <= {preset_fine, 4'd0};
            gear           <= preset_gear;
            clamped        <= 1'b0;
            have_last      <= 1'b0;
            reversals      <= 3'd0;
        end else if (enable) begin
            early_last <= early;
            have_last  <= 1'b1;
            clamped    <= under || over;

            // The step after the last acquiring reversal is replaced by the mean of the
            // two extremes, because k = 10 alone would take hundreds of cycles to walk
            // off the error left at the gear change.
            if (reversal && !gear) begin
                reversal_value <= accumulator;
                reversals      <= reversals + 3'd1;
            end

            if (reversal && !gear && reversals == 3'(REVERSALS - 1)) begin
                gear        <= 1'b1;
                accumulator <= 16'(pair >> 1);
            end else if (under) begin
                accumulator <= 16'd0;
            end else if (over) begin
                accumulator <= TOP;
            end else begin
                accumulator <= early ? lowered[15:0] : raised[15:0];
            end
        end
    end

    // HANDOVER
    // The word stays put from the toggle of req until ack follows it, so the
    // modulator never captures a word mid-carry.
    logic [1:0] ack_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) ack_sync <= 2'b00;
        else        ack_sync <= {ack_sync[0], ack};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            req         <= 1'b0;
            word_coarse <= 8'd0;
            word_fine   <= 12'd0;
        end else if (primed && req == ack_sync[1]) begin
            req         <= !req;
            word_coarse <= coarse;
            word_fine   <= accumulator[15:4];
        end
    end

endmodule
