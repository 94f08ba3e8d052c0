// Bang-bang integral path on the fine word, with geared gain, band moves and a held handover to the modulator.
module integral #(
    parameter int CODE_BITS  = 8,
    parameter int CODE_MAX   = 255,
    parameter int GROUP_BITS = 3,
    parameter int FINE_MAX   = 10     // cells in the fine row
) (
    input  logic                              clk,              // reference
    input  logic                              rst_n,
    input  logic                              enable,
    input  logic                              load,
    input  logic                              reacquire,        // back to the acquiring gain, after a loss of lock
    input  logic                              early,
    input  logic [CODE_BITS-1:0]              preset_coarse,
    input  logic [11:0]                       preset_fine,      // 4 integer, 8 fractional bits
    input  logic                              preset_gear,      // 1 starts at the lock gain
    input  logic [3:0]                        k_acquire,
    input  logic [3:0]                        k_lock,
    input  logic [3:0]                        reversals_to_lock,
    input  logic [2**GROUP_BITS-1:0][7:0]     fractions,        // coarse step in fine LSB, 4 integer and 4 fractional bits
    input  logic                              ack,
    output logic                              req,
    output logic [CODE_BITS-1:0]              word_coarse,
    output logic [11:0]                       word_fine,
    output logic [CODE_BITS-1:0]              coarse,
    output logic [15:0]                       accumulator,      // 4 integer, 12 fractional bits
    output logic                              gear,
    output logic                              clamped,
    output logic                              band_move,
    output logic                              delivered         // the modulator holds the present word
);

    localparam int          FRACTION = 12;
    localparam logic [16:0] TOP      = 17'(FINE_MAX << FRACTION);
    localparam logic [16:0] ONE      = 17'(1 << FRACTION);

    logic        primed;          // a word has been loaded; until then the modulator keeps its reset code 0
    logic        middle;          // acquiring at the middle gain
    logic        held_sign;       // decision sign of the present swing
    logic        have_last;
    logic [1:0]  against;         // decisions in a row against it
    logic [3:0]  reversals;
    logic [15:0] reversal_value;
    logic [15:0] candidate;       // word at the first decision against it

    // GAIN
    // The step is a register loaded with the gear that the next cycle runs at, so
    // that the shift stays out of the accumulator's path.
    logic [3:0]  k_middle, k_next;
    logic [15:0] step;
    logic        gear_next, middle_next;

    assign k_middle = 4'(({1'b0, k_acquire} + {1'b0, k_lock} + 5'd1) >> 1);
    assign k_next   = gear_next ? k_lock : (middle_next ? k_middle : k_acquire);

    // BAND MOVES
    // The word stays within 1 to 10 so that the modulator's carry always has a
    // cell either way. Leaving it moves the coarse code by one, and the word by
    // the coarse step of the band group that the move crosses.
    logic [CODE_BITS-1:0] below;
    logic [16:0]          raised, lowered, pair, shift_up, shift_down, moved_up, moved_down, landed;
    logic [15:0]          turned;
    logic                 reversal, over, under, move_up, move_down;

    assign below      = coarse - 1'b1;
    assign shift_up   = 17'(fractions[coarse[CODE_BITS-1 -: GROUP_BITS]]) << 8;
    assign shift_down = 17'(fractions[below[CODE_BITS-1 -: GROUP_BITS]]) << 8;

    assign raised     = {1'b0, accumulator} + {1'b0, step};
    assign lowered    = {1'b0, accumulator} - {1'b0, step};
    assign move_up    = !early && raised >= TOP && coarse != CODE_BITS'(CODE_MAX);
    assign move_down  = early && (lowered[16] || lowered < ONE) && coarse != '0;
    assign moved_up   = (raised > shift_up) ? raised - shift_up : 17'd0;
    assign landed     = (lowered[16] ? 17'd0 : lowered) + shift_down;
    assign moved_down = (landed > TOP) ? TOP : landed;
    assign under      = early && lowered[16];
    assign over       = !early && raised > TOP;
    // At k = 3 a reversal counts once three decisions in a row go against the present
    // swing, so a lone decision flipped by noise mid-swing neither counts nor sets an
    // extreme. The middle gear's limit cycle can turn every cycle, and its swing is
    // small, so there every turn counts.
    logic [1:0] hold;

    assign hold       = middle ? 2'd1 : 2'd3;
    assign reversal   = have_last && early != held_sign && against == hold - 2'd1;
    assign turned     = (against == 2'd0) ? accumulator : candidate;
    assign pair       = {1'b0, reversal_value} + {1'b0, turned};

    // GEARS
    always_comb begin
        gear_next   = gear;
        middle_next = middle;
        if (load) begin
            gear_next   = preset_gear;
            middle_next = 1'b0;
        end else if (enable) begin
            if (reacquire) begin
                gear_next   = 1'b0;
                middle_next = 1'b0;
            end else if (move_up || move_down) begin
                gear_next   = 1'b0;
                middle_next = gear;     // a move in lock resumes at the middle gear
            end else if (reversal && !gear && reversals + 4'd1 >= reversals_to_lock) begin
                gear_next   = middle;
                middle_next = 1'b1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gear   <= 1'b0;
            middle <= 1'b0;
            step   <= 16'd0;
        end else begin
            gear   <= gear_next;
            middle <= middle_next;
            step   <= (k_next > 4'd12) ? 16'd1 : 16'(1) << (4'd12 - k_next);
        end
    end

    // ACCUMULATOR
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            primed         <= 1'b0;
            coarse         <= '0;
            accumulator    <= 16'd0;
            clamped        <= 1'b0;
            band_move      <= 1'b0;
            held_sign      <= 1'b0;
            against        <= 2'd0;
            candidate      <= 16'd0;
            have_last      <= 1'b0;
            reversals      <= 4'd0;
            reversal_value <= 16'd0;
        end else if (load) begin
            primed         <= 1'b1;
            coarse         <= preset_coarse;
            accumulator    <= {preset_fine, 4'd0};
            clamped        <= 1'b0;
            band_move      <= 1'b0;
            have_last      <= 1'b0;
            reversals      <= 4'd0;
        end else if (enable) begin
            have_last  <= 1'b1;
            clamped    <= 1'b0;
            band_move  <= 1'b0;

            // The step after the last reversal of a gear is replaced by the mean of the
            // two extremes, because the next gear alone would take long to walk off the
            // error left at the change. A decision that flips mid-swing leaves up to a
            // whole fine cell of it at k = 3, so the gain steps through a middle gear
            // (k halfway to the lock gain, rounded up) on its way to k = 10.
            if (!have_last || early == held_sign || reversal) begin
                held_sign <= early;
                against   <= 2'd0;
            end else begin
                against   <= against + 2'd1;
                if (against == 2'd0) candidate <= accumulator;
            end

            if (reversal && !gear) begin
                reversal_value <= turned;
                reversals      <= reversals + 4'd1;
            end

            if (reacquire) begin
                have_last   <= 1'b0;
                reversals   <= 4'd0;
            end else if (move_up || move_down) begin
                coarse      <= move_up ? coarse + 1'b1 : below;
                accumulator <= move_up ? moved_up[15:0] : moved_down[15:0];
                band_move   <= 1'b1;
                have_last   <= 1'b0;
                reversals   <= 4'd0;
            end else if (reversal && !gear && reversals + 4'd1 >= reversals_to_lock) begin
                reversals   <= 4'd0;
                accumulator <= 16'(pair >> 1);
            end else if (under) begin
                accumulator <= 16'd0;
                clamped     <= 1'b1;
            end else if (over) begin
                accumulator <= TOP[15:0];
                clamped     <= 1'b1;
            end else begin
                accumulator <= early ? lowered[15:0] : raised[15:0];
            end
        end else begin
            band_move <= 1'b0;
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
            word_coarse <= '0;
            word_fine   <= 12'd0;
        end else if (primed && req == ack_sync[1]) begin
            req         <= !req;
            word_coarse <= coarse;
            word_fine   <= accumulator[15:4];
        end
    end

    assign delivered = primed && req == ack_sync[1] && word_coarse == coarse && word_fine == accumulator[15:4];

endmodule
