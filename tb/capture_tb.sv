`timescale 1ps / 1fs

module capture_tb;

    localparam real REF_HALF = 10000.0;
    localparam int  CYCLES   = 160;         // reference cycles a segment
    localparam int  M        = aaric_dco_pkg::CELLS;

    // Times at which the decision of a reference edge changes, after that edge
    localparam int AT_EDGE      = 0;        // in the edge's own time step
    localparam int AFTER_EDGE   = 1;        // 300 ps on, a clear decision of the flop
    localparam int NEAR_FALLING = 2;        // 50 ps before the falling edge
    localparam int LAST_PS      = 3;        // 1 ps before the falling edge
    localparam int TIMINGS      = 4;

    logic ref_clk = 1'b0, ck4 = 1'b0, div = 1'b0, early = 1'b0;
    logic rst_n = 1'b0;
    logic [3:0]   reg_address = 4'h1;
    logic [15:0]  reg_write_data = 16'h0000;
    logic         reg_write = 1'b0;
    logic [15:0]  reg_read_data;
    logic [M-1:0] coarse_en;
    logic [9:0]   fine_en;
    logic [3:0]   cp_trim;
    logic [2:0]   p;
    logic         cp_en, vp_hold, bias_en, lock, cal_failed;

    aaric_logic #(.MANUAL(1'b1), .SETTLE(8'd0)) dut (
        .ref_clk, .div, .ck4, .rst_n, .early, .coarse_en, .fine_en, .cp_trim, .p, .cp_en,
        .vp_hold, .bias_en, .reg_address, .reg_write_data, .reg_write, .reg_read_data,
        .lock, .cal_failed
    );

    always #(REF_HALF) ref_clk = !ref_clk;
    always #2667 ck4 = !ck4;
    always #10300 div = !div;

    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input logic condition, input string detail = "");
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t ps %s", name, $time, detail);
        end
    endtask

    // DECISIONS
    // Each reference edge draws the next decision and the time at which it
    // changes. intended is the decision that the next edge must act on.
    integer seed = 20261225;
    int   bias = 50;                        // percent of early decisions
    int   timing = AT_EDGE;
    logic next_decision = 1'b0;
    logic intended = 1'b0;
    int   driven [TIMINGS] = '{0, 0, 0, 0};

    always @(posedge ref_clk) begin
        next_decision = ($unsigned($random(seed)) % 100) < bias;
        timing = $unsigned($random(seed)) % TIMINGS;
        driven[timing]++;
        case (timing)
            AT_EDGE:      early = next_decision;
            AFTER_EDGE:   #300 early = next_decision;
            NEAR_FALLING: #(REF_HALF - 50) early = next_decision;
            default:      #(REF_HALF - 1) early = next_decision;
        endcase
        intended = next_decision;
    end

    // CHECKER
    // One picosecond before each rising edge the integral path's candidates are
    // read; one picosecond after it the accumulator must hold exactly one of
    // them, taken on the intended decision, and the lock watch must have read
    // the same decision.
    logic        was_running, was_intended;
    logic [15:0] raised, lowered, moved_up, moved_down, mean;
    logic [7:0]  coarse_before;
    int          moves_up = 0, moves_down = 0, steps = 0, means = 0, clamps = 0;

    always @(negedge ref_clk) begin
        #(REF_HALF - 1);
        was_running   = dut.loop_on && !dut.preset_load && !dut.lost_run;
        was_intended  = intended;
        raised        = dut.integral_path.raised[15:0];
        lowered       = dut.integral_path.lowered[15:0];
        moved_up      = dut.integral_path.moved_up[15:0];
        moved_down    = dut.integral_path.moved_down[15:0];
        mean          = 16'(dut.integral_path.pair >> 1);
        coarse_before = dut.coarse;
    end

    always @(posedge ref_clk) begin
        logic [15:0] taken;
        #1;
        taken = dut.accumulator;
        if (was_running) begin
            check("lock watch reads the intended decision", dut.lock_watch.early_last == was_intended,
                  $sformatf("(early_last %b, intended %b)", dut.lock_watch.early_last, was_intended));
            if (dut.coarse == coarse_before + 8'd1) begin
                moves_up++;
                check("band up on a late decision", !was_intended);
                check("band up with its fraction", taken == moved_up, $sformatf("(%h, expected %h)", taken, moved_up));
            end else if (dut.coarse == coarse_before - 8'd1) begin
                moves_down++;
                check("band down on an early decision", was_intended);
                check("band down with its fraction", taken == moved_down,
                      $sformatf("(%h, expected %h)", taken, moved_down));
            end else if (dut.coarse != coarse_before) begin
                check("band moves by one code", 1'b0, $sformatf("(%0d to %0d)", coarse_before, dut.coarse));
            end else if (taken == raised || taken == lowered) begin
                steps++;
                check("word follows the intended decision", (taken == lowered) == was_intended,
                      $sformatf("(%h, raised %h, lowered %h, intended %b)", taken, raised, lowered, was_intended));
            end else if (taken == mean) begin
                means++;
            end else if (taken == 16'd0 || taken == 16'hA000) begin
                clamps++;
            end else begin
                check("word is the raised or the lowered one", 1'b0,
                      $sformatf("(%h, raised %h, lowered %h)", taken, raised, lowered));
            end
        end
    end

    // REGISTER PORT
    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_address = address;
        reg_write_data = data;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
        reg_address = 4'h1;
    endtask

    // A manual restart from a preset word, then a segment of decisions with
    // the given share of early ones.
    task automatic segment(input logic [11:0] fine, input int early_percent);
        write_register(4'h5, {4'd0, fine});
        bias = early_percent;
        write_register(4'h0, 16'h011f);
        repeat (CYCLES) @(posedge ref_clk);
    endtask

    initial begin
        #(3.0 * REF_HALF);
        rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);
        segment(12'h140, 85);       // from 1.25 cells, down across the band
        segment(12'h9c0, 15);       // from 9.75 cells, up across the band
        segment(12'h500, 50);       // from 5.0, both ways
        check("band moved down", moves_down > 0, $sformatf("(%0d)", moves_down));
        check("band moved up", moves_up > 0, $sformatf("(%0d)", moves_up));
        check("raised and lowered words taken", steps > CYCLES, $sformatf("(%0d)", steps));
        for (int k = 0; k < TIMINGS; k++)
            check($sformatf("decisions at timing %0d", k), driven[k] > CYCLES / 2, $sformatf("(%0d)", driven[k]));
        $display("capture_tb: %0d steps, %0d band moves up, %0d down, %0d gear means, %0d clamps",
                 steps, moves_up, moves_down, means, clamps);
        $display("capture_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "capture_tb failed");
        $finish;
    end

endmodule
