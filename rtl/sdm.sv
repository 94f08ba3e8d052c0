// First-order sigma-delta modulator on the fine word, with dither, driving the DCO enables at fout/4.
module sdm #(
    parameter int M         = 255,  // matrix cells, 5 rows of Q
    parameter int CODE_BITS = 8,
    parameter int FINE_MAX  = 10    // cells in the fine row
) (
    input  logic                 clk,          // fout/4
    input  logic                 rst_n,
    input  logic                 enable,
    input  logic                 req,
    input  logic [CODE_BITS-1:0] word_coarse,
    input  logic [11:0]          word_fine,    // 4 integer, 8 fractional bits
    output logic                 ack,
    output logic [3:0]           count,
    output logic [9:0]           fine_en,
    output logic [M-1:0]         coarse_en
);

    // FINE CODES OF A WORD
    function automatic logic [3:0] clamped(input int value);
        return (value < 0) ? 4'd0 : (value > FINE_MAX) ? 4'(FINE_MAX) : 4'(value);
    endfunction

    function automatic logic [9:0] thermometer(input logic [3:0] ones);
        logic [9:0] cells;
        for (int i = 0; i < 10; i++) cells[i] = (i < ones);
        return cells;
    endfunction

    // CAPTURE
    // The word is still from the toggle of req until ack follows it. The
    // fraction is taken, with either sign of dither ready, an edge before the
    // rest, once req has passed the synchronizer's first stage, because its
    // carries take three cycles to leave the modulator. The max delay of the
    // crossing keeps it within one fout/4 period of req. The load enable of the
    // fraction comes from the first stage, so a first stage that settles late
    // in its cycle can leave the fraction part loaded; the fraction is loaded
    // again at the next edge, while ack still differs from that stage, so a
    // part load lasts one cycle and moves at most one carry.
    logic [1:0]           req_sync;
    logic [CODE_BITS-1:0] coarse_word;
    logic [3:0]           whole;
    logic signed [9:0]    fraction_down, fraction_up;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            req_sync      <= 2'b00;
            ack           <= 1'b0;
            coarse_word   <= '0;
            whole         <= 4'd0;
            fraction_down <= 10'sd0;
            fraction_up   <= 10'sd0;
        end else begin
            req_sync <= {req_sync[0], req};
            if (req_sync[0] != ack) begin
                fraction_down <= $signed({2'b00, word_fine[7:0]}) - 10'sd1;
                fraction_up   <= $signed({2'b00, word_fine[7:0]}) + 10'sd1;
            end
            if (req_sync[1] != ack) begin
                ack         <= req_sync[1];
                coarse_word <= word_coarse;
                whole       <= word_fine[11:8];
            end
        end
    end

    // CODES
    // The band and the codes of whole - 1, whole and whole + 1 are registered
    // behind the capture, so fine_en is a register behind a three-way select.
    // The new integer meets the old fraction's last carry for one cycle, as a
    // modulator with its carry registered does.
    logic [CODE_BITS-1:0] coarse;
    logic [3:0]           count_down, count_hold, count_up;
    logic [9:0]           cells_down, cells_hold, cells_up;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse     <= '0;
            count_down <= 4'd0;
            count_hold <= 4'd0;
            count_up   <= 4'd0;
            cells_down <= 10'd0;
            cells_hold <= 10'd0;
            cells_up   <= 10'd0;
        end else begin
            coarse     <= coarse_word;
            count_down <= clamped(int'(whole) - 1);
            count_hold <= clamped(int'(whole));
            count_up   <= clamped(int'(whole) + 1);
            cells_down <= thermometer(clamped(int'(whole) - 1));
            cells_hold <= thermometer(clamped(int'(whole)));
            cells_up   <= thermometer(clamped(int'(whole) + 1));
        end
    end

    // DITHER
    // One LFSR bit adds or takes one LSB, so the dither has no mean and the
    // residue wanders enough to break the idle patterns of simple fractions.
    logic [14:0] lfsr;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) lfsr <= 15'h2a5b;
        else        lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
    end

    // MODULATOR
    // The residue is added a nibble a cycle: the high nibble takes its share of
    // the dithered fraction, and the low nibble's carry, a cycle after the low
    // nibble, and the carry out of the whole sum is decided a cycle after that.
    // Each one-cycle loop is then a 4-bit sum, and the carries are those of the
    // whole-width sum two cycles late, so the mean of the fine count is unchanged.
    logic [3:0] low, high;
    logic [4:0] low_sum, high_sum;
    logic [5:0] high_dither;        // bits 9:4 of the dithered fraction, behind its low nibble
    logic [1:0] top_dither, top;    // bits 9:8, behind its high nibble
    logic       low_carry, high_carry, carry_up, carry_down;

    assign low_sum  = {1'b0, low} + {1'b0, lfsr[0] ? fraction_up[3:0] : fraction_down[3:0]};
    assign high_sum = {1'b0, high} + {1'b0, high_dither[3:0]} + 5'(low_carry);
    assign top      = top_dither + 2'(high_carry);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            low         <= 4'd0;
            low_carry   <= 1'b0;
            high_dither <= 6'd0;
            high        <= 4'd0;
            high_carry  <= 1'b0;
            top_dither  <= 2'd0;
            carry_up    <= 1'b0;
            carry_down  <= 1'b0;
        end else begin
            low         <= enable ? low_sum[3:0] : 4'd0;
            low_carry   <= enable && low_sum[4];
            high_dither <= !enable ? 6'd0 : lfsr[0] ? fraction_up[9:4] : fraction_down[9:4];
            high        <= enable ? high_sum[3:0] : 4'd0;
            high_carry  <= enable && high_sum[4];
            top_dither  <= enable ? high_dither[5:4] : 2'd0;
            // The whole sum lies within -1 to 511, so its top bits are 01 for a
            // carry, 11 for a borrow and 00 for neither.
            carry_up    <= enable && top == 2'b01;
            carry_down  <= enable && top == 2'b11;
        end
    end

    // ENABLES
    // Coarse and fine enables leave registers on the same edge, so a band move
    // and its fine jump reach the ring together.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count     <= 4'd0;
            fine_en   <= 10'd0;
            coarse_en <= '0;
        end else begin
            count   <= carry_up ? count_up : carry_down ? count_down : count_hold;
            fine_en <= carry_up ? cells_up : carry_down ? cells_down : cells_hold;
            for (int i = 0; i < M; i++)
                coarse_en[i] <= (i < coarse);
        end
    end

endmodule
