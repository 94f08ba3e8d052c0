// Coarse band search on fout/4 counts: a prediction from code 0, then steps of overlapping weight.
module band_search #(
    parameter int CODE_BITS  = 8,
    parameter int CODE_MAX   = 255,
    parameter int COUNT_BITS = 12
) (
    input  logic                  clk,             // reference
    input  logic                  rst_n,
    input  logic                  start,           // also restarts a search under way
    input  logic [3:0]            ndiv,
    input  logic [9:0]            codes_per_step,  // codes for a relative rise of 1, 6 integer and 4 fractional bits
    input  logic                  delivered,
    input  logic [COUNT_BITS-1:0] count,           // fout/4 edges in the last window
    input  logic                  count_valid,
    output logic                  window,
    output logic                  load,
    output logic [CODE_BITS-1:0]  code,
    output logic                  busy,
    output logic                  done,
    output logic                  failed
);

    // SCHEDULE
    // The first count at code 0 sets the prediction. The steps that follow move
    // by 8, 4, 2, 1 and 1 codes (the last one only when the target lies beyond it), so each can undo the one before it and together
    // they reach 16 codes either side of the prediction. The later ones count
    // longer because they decide finer differences.
    localparam int STEPS     = 5;
    localparam int DIVIDE    = 18;    // quotient bits
    localparam int PATIENCE  = 63;    // reference cycles to wait for the modulator or a count

    function automatic logic [3:0] window_bits(input logic [2:0] index);
        case (index)
            3'd0:    window_bits = 4'd6;    // code 0
            3'd1:    window_bits = 4'd5;
            3'd2:    window_bits = 4'd5;
            3'd3:    window_bits = 4'd5;
            default: window_bits = 4'd6;
        endcase
    endfunction

    function automatic logic [CODE_BITS-1:0] weight(input logic [2:0] index);
        case (index)
            3'd1:    weight = CODE_BITS'(8);
            3'd2:    weight = CODE_BITS'(4);
            3'd3:    weight = CODE_BITS'(2);
            default: weight = CODE_BITS'(1);
        endcase
    endfunction

    // STATE
    typedef enum logic [2:0] {IDLE, SETTLE, OPEN, CLOSE, PREDICT, DECIDE} state_t;

    state_t                state;
    logic [2:0]            index;          // 0 counts at code 0, 1 to STEPS are the steps
    logic [7:0]            cycles;
    logic [COUNT_BITS-1:0] measured;
    logic [COUNT_BITS-1:0] last_count;     // count of the step before, at the same window
    logic [CODE_BITS-1:0]  last_code;
    logic                  last_faster;

    // TARGET
    // ndiv reference cycles hold ndiv·fref/4 cycles of fout/4 at the target, so
    // a window of 2^b reference cycles should count ndiv·2^(b-2).
    logic [COUNT_BITS-1:0] target, reach;
    logic                  faster, too_fast, too_slow;

    assign target   = COUNT_BITS'({8'd0, ndiv} << (window_bits(index) - 4'd2));
    assign reach    = target >> 6;
    assign faster   = measured > target;
    assign too_fast = measured > target + reach;
    assign too_slow = measured + reach < target;

    // LAST STEP
    // The last two steps move by one code on equal windows. When the last count lands
    // on the other side of the target, the target lies between the two codes, and the
    // nearer of their counts chooses the band rather than one more step.
    logic [COUNT_BITS-1:0] distance, last_distance;
    logic                  between, keep_last;

    assign distance      = faster ? measured - target : target - measured;
    assign last_distance = last_faster ? last_count - target : target - last_count;
    assign between       = index == 3'(STEPS) && faster != last_faster;
    assign keep_last     = last_distance < distance;

    // PREDICTION
    // code = codes_per_step·(target/count − 1), by restoring division of
    // target·codes_per_step by the count at code 0.
    logic [DIVIDE-1:0]     numerator, quotient;
    logic [COUNT_BITS:0]   remainder, trial;
    logic [4:0]            bit_index;
    logic [DIVIDE:0]       predicted;

    assign trial     = {remainder[COUNT_BITS-1:0], numerator[DIVIDE-1]} ;
    assign predicted = ({1'b0, quotient} > {9'd0, codes_per_step})
                     ? ({1'b0, quotient} - {9'd0, codes_per_step} + 19'd8) >> 4 : '0;

    // NEXT CODE
    logic [CODE_BITS:0] up, down;

    assign up   = {1'b0, code} + {1'b0, weight(index)};
    assign down = {1'b0, code} - {1'b0, weight(index)};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            index     <= 3'd0;
            cycles    <= 8'd0;
            measured  <= '0;
            last_count  <= '0;
            last_code   <= '0;
            last_faster <= 1'b0;
            window    <= 1'b0;
            load      <= 1'b0;
            code      <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            failed    <= 1'b0;
            numerator <= '0;
            quotient  <= '0;
            remainder <= '0;
            bit_index <= 5'd0;
        end else begin
            load   <= 1'b0;
            done   <= 1'b0;
            failed <= 1'b0;

            if (start) begin
                state  <= SETTLE;
                index  <= 3'd0;
                cycles <= 8'd0;
                window <= 1'b0;
                load   <= 1'b1;
                code   <= '0;
                busy   <= 1'b1;
            end else begin
                case (state)
                    IDLE: ;

                    // The code reaches the ring on the fout/4 edge that takes the word,
                    // which is before the acknowledge comes back here.
                    SETTLE: begin
                        cycles <= cycles + 8'd1;
                        if (!load && delivered) begin
                            state  <= OPEN;
                            cycles <= 8'd0;
                            window <= 1'b1;
                        end else if (cycles == 8'(PATIENCE)) begin
                            state  <= IDLE;
                            busy   <= 1'b0;
                            failed <= 1'b1;
                        end
                    end

                    OPEN: begin
                        cycles <= cycles + 8'd1;
                        if (cycles == 8'((1 << window_bits(index)) - 1)) begin
                            state  <= CLOSE;
                            cycles <= 8'd0;
                            window <= 1'b0;
                        end
                    end

                    CLOSE: begin
                        cycles <= cycles + 8'd1;
                        if (count_valid) begin
                            measured <= count;
                            cycles   <= 8'd0;
                            if (index == 3'd0) begin
                                state     <= PREDICT;
                                numerator <= DIVIDE'(({10'd0, ndiv} * {4'd0, codes_per_step}) << 4);
                                quotient  <= '0;
                                remainder <= '0;
                                bit_index <= 5'd0;
                            end else begin
                                state <= DECIDE;
                            end
                        end else if (cycles == 8'(PATIENCE)) begin
                            state  <= IDLE;
                            busy   <= 1'b0;
                            failed <= 1'b1;
                        end
                    end

                    // Code 0 already above the target, or no count at all, leaves no
                    // band to search.
                    PREDICT: begin
                        if (measured == '0 || too_fast) begin
                            state  <= IDLE;
                            busy   <= 1'b0;
                            failed <= 1'b1;
                        end else if (bit_index != 5'(DIVIDE)) begin
                            numerator <= numerator << 1;
                            bit_index <= bit_index + 5'd1;
                            if (trial >= {1'b0, measured}) begin
                                remainder <= trial - {1'b0, measured};
                                quotient  <= {quotient[DIVIDE-2:0], 1'b1};
                            end else begin
                                remainder <= trial;
                                quotient  <= {quotient[DIVIDE-2:0], 1'b0};
                            end
                        end else begin
                            state <= SETTLE;
                            index <= 3'd1;
                            load  <= 1'b1;
                            code  <= (predicted > (DIVIDE+1)'(CODE_MAX)) ? CODE_BITS'(CODE_MAX)
                                                                        : CODE_BITS'(predicted);
                        end
                    end

                    // A code at either end whose count is still out of reach on the far
                    // side means that no band can reach the target.
                    DECIDE: begin
                        if ((code == CODE_BITS'(CODE_MAX) && too_slow) || (code == '0 && too_fast)) begin
                            state  <= IDLE;
                            busy   <= 1'b0;
                            failed <= 1'b1;
                        end else begin
                            last_count  <= measured;
                            last_code   <= code;
                            last_faster <= faster;
                            if (between) begin
                                if (keep_last) code <= last_code;
                            end
                            else if (faster) code <= down[CODE_BITS] ? '0 : down[CODE_BITS-1:0];
                            else             code <= (up > (CODE_BITS+1)'(CODE_MAX)) ? CODE_BITS'(CODE_MAX)
                                                                                   : up[CODE_BITS-1:0];
                            if (index == 3'(STEPS)) begin
                                state <= IDLE;
                                busy  <= 1'b0;
                                done  <= 1'b1;
                            end else begin
                                state <= SETTLE;
                                index <= index + 3'd1;
                            end
                            load <= 1'b1;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
