// Counts a clock's edges over a window set in another domain and hands the count over once it closes.
module window_count #(
    parameter int WIDTH = 12
) (
    input  logic             clk,          // counted clock
    input  logic             rst_n,        // released on clk
    input  logic             read_clk,
    input  logic             read_rst_n,   // released on read_clk
    input  logic             window,       // from the read_clk domain
    output logic [WIDTH-1:0] count,        // steady from valid until the next window closes
    output logic             valid         // one read_clk cycle
);

    // COUNTED DOMAIN
    logic             open, open_last, done;
    logic [WIDTH-1:0] running;

    synchronizer window_sync (.clk, .rst_n, .d(window), .q(open));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            open_last <= 1'b0;
            running   <= '0;
            count     <= '0;
            done      <= 1'b0;
        end else begin
            open_last <= open;
            if (open && running != '1) running <= running + 1'b1;
            if (open_last && !open) begin
                count   <= running;
                running <= '0;
                done    <= !done;
            end
        end
    end

    // READING DOMAIN
    // count moved on the edge that toggled done, so it has been still for two
    // read_clk cycles when the toggle arrives.
    logic done_seen, done_last;

    synchronizer done_sync (.clk(read_clk), .rst_n(read_rst_n), .d(done), .q(done_seen));

    always_ff @(posedge read_clk or negedge read_rst_n) begin
        if (!read_rst_n) begin
            done_last <= 1'b0;
            valid     <= 1'b0;
        end else begin
            done_last <= done_seen;
            valid     <= done_seen != done_last;
        end
    end

endmodule
