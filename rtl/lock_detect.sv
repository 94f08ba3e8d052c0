// Lock from balanced decisions and a right divided count, and loss of lock from one-sided runs or a wrong count.
module lock_detect #(
    parameter int COUNT_BITS = 12,
    parameter int WINDOW     = 64,    // reference cycles that declare lock
    parameter int WATCH      = 256,   // reference cycles of each divided count in lock
    parameter int BALANCE    = 16,    // largest distance of the early count from half the window
    parameter int RUN_LIMIT  = 64,    // one-sided decisions that lose lock, four times the locked limit cycle's half period
    parameter int MOVE_MASK  = 128    // reference cycles after a band move in which runs are ignored
) (
    input  logic                  clk,          // reference
    input  logic                  rst_n,
    input  logic                  active,
    input  logic                  early,
    input  logic                  gear,
    input  logic                  band_move,
    output logic                  div_window,
    input  logic [COUNT_BITS-1:0] div_count,
    input  logic                  div_valid,
    output logic                  lock,
    output logic                  lost_count,   // one cycle: the divided count left its window
    output logic                  lost_run      // one cycle: a one-sided run in lock
);

    localparam int PATIENCE = 15;   // reference cycles to wait for the divided count

    // WINDOWS
    // Each window counts div in the divider's own domain. A window that saw a
    // band move or the acquiring gain can't declare lock, so it is dropped as
    // soon as that happens and a new one starts once its count has come back.
    typedef enum logic [1:0] {IDLE, OPEN, CLOSE} state_t;

    state_t     state;
    logic [8:0] cycles;
    logic [8:0] early_count;
    logic [8:0] length;
    logic       spoilt;
    logic       balanced, count_right, count_wrong;

    assign length      = lock ? 9'(WATCH - 1) : 9'(WINDOW - 1);
    assign balanced    = (early_count >= 9'(WINDOW / 2 - BALANCE)) && (early_count <= 9'(WINDOW / 2 + BALANCE));
    assign count_right = (div_count >= COUNT_BITS'(WINDOW - 1)) && (div_count <= COUNT_BITS'(WINDOW + 1));
    assign count_wrong = (div_count <= COUNT_BITS'(WATCH - 2)) || (div_count >= COUNT_BITS'(WATCH + 2));

    // ONE-SIDED RUNS
    logic [6:0] run;
    logic [7:0] mask;
    logic       early_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            cycles      <= 9'd0;
            early_count <= 9'd0;
            spoilt      <= 1'b0;
            div_window  <= 1'b0;
            lock        <= 1'b0;
            lost_count  <= 1'b0;
            lost_run    <= 1'b0;
            run         <= 7'd0;
            mask        <= 8'd0;
            early_last  <= 1'b0;
        end else if (!active) begin
            state       <= IDLE;
            cycles      <= 9'd0;
            early_count <= 9'd0;
            spoilt      <= 1'b0;
            div_window  <= 1'b0;
            lock        <= 1'b0;
            lost_count  <= 1'b0;
            lost_run    <= 1'b0;
            run         <= 7'd0;
            mask        <= 8'd0;
        end else begin
            lost_count <= 1'b0;
            lost_run   <= 1'b0;

            // runs
            early_last <= early;
            run        <= (early != early_last) ? 7'd1 : (run != 7'h7f) ? run + 7'd1 : run;
            mask       <= band_move ? 8'(MOVE_MASK) : (mask != 8'd0) ? mask - 8'd1 : mask;
            if (lock && mask == 8'd0 && !band_move && run >= 7'(RUN_LIMIT)) begin
                lock     <= 1'b0;
                lost_run <= 1'b1;
                run      <= 7'd0;
            end

            // windows
            case (state)
                IDLE: begin
                    if (lock || gear) begin
                        state       <= OPEN;
                        cycles      <= 9'd0;
                        early_count <= 9'd0;
                        spoilt      <= 1'b0;
                        div_window  <= 1'b1;
                    end
                end

                // A window stays open for four cycles at least, so that the divider's
                // domain sees it and hands back a count for each window.
                OPEN: begin
                    cycles      <= cycles + 9'd1;
                    early_count <= early_count + 9'(early);
                    if (!lock && (band_move || !gear)) spoilt <= 1'b1;
                    if (cycles >= length || ((spoilt || (!lock && (band_move || !gear))) && cycles >= 9'd3)) begin
                        state      <= CLOSE;
                        cycles     <= 9'd0;
                        div_window <= 1'b0;
                    end
                end

                CLOSE: begin
                    cycles <= cycles + 9'd1;
                    if (div_valid || cycles == 9'(PATIENCE)) begin
                        state <= IDLE;
                        if (lock) begin
                            if (!div_valid || count_wrong) begin
                                lock       <= 1'b0;
                                lost_count <= 1'b1;
                            end
                        end else if (div_valid && !spoilt && balanced && count_right) begin
                            lock <= 1'b1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
