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

    // CAPTURE
    logic [1:0]           req_sync;
    logic [CODE_BITS-1:0] coarse;
    logic [3:0]           whole;
    logic [7:0]           fraction;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            req_sync <= 2'b00;
            ack      <= 1'b0;
            coarse   <= '0;
            whole    <= 4'd0;
            fraction <= 8'd0;
        end else begin
            req_sync <= {req_sync[0], req};
            if (req_sync[1] != ack) begin
                ack      <= req_sync[1];
                coarse   <= word_coarse;
                whole    <= word_fine[11:8];
                fraction <= word_fine[7:0];
            end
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
    localparam logic signed [5:0] COUNT_MAX = 6'(FINE_MAX);

    logic [7:0]        residue;
    logic signed [10:0] sum;
    logic signed [1:0] carry;
    logic signed [5:0] total;
    logic [3:0]        next_count;

    assign sum   = $signed({3'b000, residue}) + $signed({3'b000, fraction})
                 + (lfsr[0] ? 11'sd1 : -11'sd1);
    assign carry = (sum >= 11'sd256) ? 2'sd1 : (sum < 11'sd0) ? -2'sd1 : 2'sd0;
    assign total = $signed({2'b00, whole}) + (enable ? 6'(carry) : 6'sd0);

    assign next_count = (total < 6'sd0)     ? 4'd0
                      : (total > COUNT_MAX) ? 4'(COUNT_MAX)
                      : 4'(total);

    // ENABLES
    // Coarse and fine enables leave the same register on the same edge, so a band
    // move and its fine jump reach the ring together.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue   <= 8'd0;
            count     <= 4'd0;
            fine_en   <= 10'd0;
            coarse_en <= '0;
        end else begin
            residue <= enable ? sum[7:0] : 8'd0;
            count   <= next_count;
            for (int i = 0; i < 10; i++)
                fine_en[i] <= (i < next_count);
            for (int i = 0; i < M; i++)
                coarse_en[i] <= (i < coarse);
        end
    end

endmodule
