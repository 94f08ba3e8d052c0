// Start-up sequencer: bias, band search, then the closed loop, with the restarts that lock and the registers ask for.
module sequencer (
    input  logic       clk,             // reference
    input  logic       rst_n,
    input  logic [7:0] settle_cycles,
    input  logic       manual,          // start from the preset band and word, with no search
    input  logic       open_loop,       // pump off and VP held, the word frozen
    input  logic       new_ndiv,
    input  logic       restart,
    input  logic       lost_count,
    input  logic       search_done,
    input  logic       search_failed,
    output logic       search_start,
    output logic       preset_load,
    output logic       bias_en,
    output logic       vp_hold,
    output logic       cp_en,
    output logic       loop_on,         // integral path and lock watch
    output logic       dither,
    output logic       cal_failed,
    output logic [2:0] phase
);

    typedef enum logic [2:0] {OFF, BIAS, SEARCH, RUN, FAIL} state_t;

    state_t     state, next;
    logic [7:0] cycles;
    logic       begin_loop;

    // TRANSITIONS
    // search_start and preset_load act on the edge that leaves the state, so the
    // band search and the integral path start on the same edge as the new state.
    always_comb begin
        next         = state;
        search_start = 1'b0;
        preset_load  = 1'b0;
        begin_loop   = 1'b0;
        case (state)
            OFF:  next = BIAS;
            BIAS: if (cycles >= settle_cycles) begin_loop = 1'b1;
            SEARCH: begin
                if (new_ndiv || restart) search_start = 1'b1;
                else if (search_failed)  next = FAIL;
                else if (search_done)    next = RUN;
            end
            RUN:  if (restart || (!manual && (new_ndiv || lost_count))) begin_loop = 1'b1;
            FAIL: if (restart || new_ndiv) begin_loop = 1'b1;
            default: next = OFF;
        endcase
        if (begin_loop) begin
            if (manual) next = RUN;
            else        next = SEARCH;
            search_start = !manual;
            preset_load  = manual;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= OFF;
            cycles <= 8'd0;
        end else begin
            state  <= next;
            cycles <= (state == BIAS && next == BIAS && cycles != 8'hff) ? cycles + 8'd1 : 8'd0;
        end
    end

    // OUTPUTS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en    <= 1'b0;
            vp_hold    <= 1'b1;
            cp_en      <= 1'b0;
            loop_on    <= 1'b0;
            dither     <= 1'b0;
            cal_failed <= 1'b0;
        end else begin
            bias_en    <= next != OFF;
            vp_hold    <= !(next == RUN && !open_loop);
            cp_en      <= next == RUN && !open_loop;
            loop_on    <= next == RUN && !open_loop;
            dither     <= next == RUN;
            cal_failed <= next == FAIL;
        end
    end

    assign phase = state;

endmodule
