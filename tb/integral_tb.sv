`timescale 1ns / 1ps

module integral_tb;

    logic        ref_clk = 1'b0;
    logic        ck4 = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b1;
    logic        load = 1'b0;
    logic        early = 1'b0;
    logic [7:0]  preset_coarse = 8'd36;
    logic [11:0] preset_fine = 12'h500;
    logic        preset_gear = 1'b0;
    logic        reacquire = 1'b0;
    real         ck4_half = 2.667;

    // Coarse step of each band group in fine cells, 4.4 bits: 4.5 in group 1, 4.25 in group 0.
    logic [7:0][7:0] fractions = {8'h46, 8'h46, 8'h46, 8'h46, 8'h46, 8'h46, 8'h48, 8'h44};

    logic        req, ack, gear, clamped, band_move, delivered;
    logic [7:0]  word_coarse, coarse;
    logic [11:0] word_fine;
    logic [15:0] accumulator;
    logic [3:0]  count;
    logic [9:0]  fine_en;
    logic [209:0] coarse_en;

    integer passed = 0;
    integer failed = 0;

    always #10 ref_clk = !ref_clk;
    always #(ck4_half) ck4 = !ck4;

    integral dut (
        .clk(ref_clk), .rst_n, .enable, .load, .reacquire, .early,
        .preset_coarse, .preset_fine, .preset_gear,
        .k_acquire(4'd3), .k_lock(4'd10), .reversals_to_lock(4'd4), .fractions,
        .ack, .req, .word_coarse, .word_fine, .coarse, .accumulator, .gear, .clamped, .band_move, .delivered
    );

    sdm receiver (
        .clk(ck4), .rst_n, .enable(1'b1), .req, .word_coarse, .word_fine,
        .ack, .count, .fine_en, .coarse_en
    );

    task automatic check(input string name, input logic condition, input string detail = "");
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t %s", name, $time, detail);
        end
    endtask

    // Drive early just after a reference edge and return after the next one.
    task automatic cycle(input logic value);
        early = value;
        @(posedge ref_clk);
        #1;
    endtask

    task automatic hold(input logic value, input int cycles);
        repeat (cycles) cycle(value);
    endtask

    // Reset, then one load of the presets, as the sequencer gives it.
    task automatic restart(input logic [11:0] fine, input logic start_gear, input logic [7:0] band = 8'd36);
        rst_n = 1'b0;
        preset_fine = fine;
        preset_gear = start_gear;
        preset_coarse = band;
        early = 1'b0;
        #25;
        rst_n = 1'b1;
        load = 1'b1;
        @(posedge ref_clk);
        #1;
        load = 1'b0;
    endtask

    // HANDOVER MONITOR
    // A word may change only when req toggles, and it must be still for a whole
    // modulator cycle before the capturing edge and for 1 ns after it. RTL cannot
    // show metastability, so this window stands for a torn capture. The
    // captured fraction is the one with dither up, less one.
    logic [11:0] history [0:7];
    logic        ack_last = 1'b0;
    logic        req_last = 1'b0;
    logic [7:0]  sent_coarse = 8'd0;
    logic [11:0] sent_fine = 12'd0;
    realtime     changed_at = 0.0;
    realtime     captured_at = -1.0e9;
    integer      captures = 0;
    integer      in_flight_moves = 0;
    integer      torn = 0;
    integer      since_launch = 0;
    integer      longest_gap = 0;

    always @(posedge ref_clk) begin
        for (int i = 7; i > 0; i--) history[i] <= history[i-1];
        history[0] <= accumulator[15:4];
    end

    always @(word_fine or word_coarse) begin
        changed_at = $realtime;
        if (rst_n && $realtime - captured_at < 1.0) torn++;
    end

    always @(negedge ref_clk) begin
        if (rst_n && req == req_last && (word_fine != sent_fine || word_coarse != sent_coarse))
            in_flight_moves++;
        since_launch = (req != req_last) ? 1 : since_launch + 1;
        if (rst_n && since_launch > longest_gap) longest_gap = since_launch;
        sent_fine = word_fine;
        sent_coarse = word_coarse;
        req_last = req;
    end

    always @(posedge ck4) begin
        realtime edge_at;
        edge_at = $realtime;
        #0.1;
        if (rst_n && ack != ack_last) begin
            logic found;
            found = 1'b0;
            for (int i = 0; i < 8; i++)
                if (history[i] === {receiver.whole, 8'(receiver.fraction_up - 10'sd1)}) found = 1'b1;
            if (!found || {receiver.whole, 8'(receiver.fraction_up - 10'sd1)} !== word_fine
                || receiver.coarse_word !== word_coarse || edge_at - changed_at < 2.0 * ck4_half)
                torn++;
            captured_at = edge_at;
            captures++;
        end
        ack_last = ack;
    end

    real ck4_half_list [2] = '{2.63, 4.0};

    initial begin
        $timeformat(-9, 1, " ns", 10);

        // PRESET LOAD
        restart(12'h500, 1'b0);
        check("preset fine", accumulator == 16'h5000);
        check("preset gear", gear == 1'b0);

        // ACQUIRING STEP
        cycle(1'b0);
        check("step up 1/8", accumulator == 16'h5200);
        cycle(1'b0);
        check("step up again", accumulator == 16'h5400);
        check("no gear on a run", gear == 1'b0);

        // A LONE FLIP
        cycle(1'b1);
        cycle(1'b0);
        check("lone flip steps back", accumulator == 16'h5400 && gear == 1'b0);

        // FOUR REVERSALS, EACH HELD THREE DECISIONS
        hold(1'b1, 3);
        hold(1'b0, 3);
        hold(1'b1, 3);
        check("three reversals keep k = 3", accumulator == 16'h4e00 && gear == 1'b0);
        hold(1'b0, 3);
        check("middle gear after four", gear == 1'b0);
        check("mean of the turning words", accumulator == 16'h5100);
        cycle(1'b0);
        check("middle step 1/128", accumulator == 16'h5120);

        // FOUR MORE AT THE MIDDLE GEAR, WHERE EVERY TURN COUNTS
        hold(1'b1, 3);
        hold(1'b0, 3);
        hold(1'b1, 3);
        check("three reversals keep k = 7", accumulator == 16'h50c0 && gear == 1'b0);
        cycle(1'b0);
        check("lock gear on the fourth turn", gear == 1'b1 && accumulator == 16'h50f0);
        cycle(1'b0);
        check("lock step 1/1024", accumulator == 16'h50f4);
        cycle(1'b1);
        check("no gear change back", gear == 1'b1 && accumulator == 16'h50f0);

        // LONE FLIPS
        // Decisions that alternate every cycle never hold three in a row, so no
        // reversal counts and the gain stays at k = 3.
        restart(12'h500, 1'b0);
        repeat (8) begin
            cycle(1'b1);
            cycle(1'b0);
        end
        check("lone flips keep k = 3", gear == 1'b0 && accumulator == 16'h5000);
        cycle(1'b0);
        check("still a step of 1/8", accumulator == 16'h5200);

        // LOCK PRESET
        restart(12'h480, 1'b1);
        cycle(1'b1);
        check("lock preset steps 1/1024", gear == 1'b1 && accumulator == 16'h47fc);

        // CLAMPS AT THE ENDS OF THE CODE
        restart(12'h9e0, 1'b0, 8'd255);
        cycle(1'b0);
        check("reaches 10", accumulator == 16'ha000 && !clamped);
        cycle(1'b0);
        check("held at 10", accumulator == 16'ha000 && clamped);
        cycle(1'b1);
        check("leaves 10", accumulator == 16'h9e00 && !clamped);
        restart(12'h010, 1'b0, 8'd0);
        cycle(1'b1);
        check("held at 0", accumulator == 16'h0000 && clamped);

        // BAND MOVES
        // Leaving 1 to 10 moves the coarse code by one and the word by the fraction of
        // the group that the move crosses, and returns the gain to k = 3.
        restart(12'h9e0, 1'b0, 8'd36);
        cycle(1'b0);
        check("move up at 10, group 1 fraction", coarse == 8'd37 && band_move && accumulator == 16'h5800
              && gear == 1'b0, $sformatf("coarse %0d acc %h", coarse, accumulator));
        cycle(1'b0);
        check("one pulse a move", !band_move && accumulator == 16'h5a00);
        restart(12'h104, 1'b0, 8'd32);
        cycle(1'b1);
        check("move down below 1, group 0 fraction", coarse == 8'd31 && band_move
              && accumulator == 16'h5240 && gear == 1'b0,
              $sformatf("coarse %0d acc %h", coarse, accumulator));
        restart(12'h500, 1'b1, 8'd36);
        reacquire = 1'b1;
        cycle(1'b0);
        reacquire = 1'b0;
        check("reacquire returns to k = 3", gear == 1'b0);

        // LOAD DURING RUN
        restart(12'h500, 1'b1);
        cycle(1'b0); cycle(1'b0);
        preset_fine = 12'h300;
        preset_gear = 1'b0;
        load = 1'b1;
        cycle(1'b0);
        load = 1'b0;
        check("load word", accumulator == 16'h3000 && gear == 1'b0);
        cycle(1'b1);
        check("load gear", accumulator == 16'h2e00);

        // HANDOVER, FAST AND SLOW MODULATOR CLOCK
        foreach (ck4_half_list[i]) begin
            ck4_half = ck4_half_list[i];
            restart(12'h500, 1'b0);
            captures = 0;
            torn = 0;
            in_flight_moves = 0;
            longest_gap = 0;
            for (int n = 0; n < 2000; n++) cycle(n % 3 == 0 ? 1'b1 : ($urandom % 2));
            check("a word every 4 cycles", captures >= 500);
            check("no word moved in flight", in_flight_moves == 0);
            check("no torn word", torn == 0);
            check("launch every 4 cycles or less", longest_gap <= 4);
        end

        $display("integral_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "integral_tb failed");
        $finish;
    end

endmodule
