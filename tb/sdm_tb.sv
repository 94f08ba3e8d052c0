`timescale 1ns / 1ps

module sdm_tb;

    localparam int M = 210;
    localparam int WINDOW = 4096;

    logic         ck4 = 1'b0;
    logic         rst_n = 1'b0;
    logic         enable = 1'b1;
    logic         req = 1'b0;
    logic [7:0]   word_coarse = 8'd0;
    logic [11:0]  word_fine = 12'd0;
    logic         ack;
    logic [3:0]   count;
    logic [9:0]   fine_en;
    logic [M-1:0] coarse_en;

    logic [7:0] coarse_cases [6] = '{8'd0, 8'd1, 8'd36, 8'd209, 8'd210, 8'd255};

    integer passed = 0;
    integer failed = 0;

    always #2.667 ck4 = !ck4;

    sdm #(.M(M)) dut (
        .clk(ck4), .rst_n, .enable, .req, .word_coarse, .word_fine,
        .ack, .count, .fine_en, .coarse_en
    );

    task automatic check(input string name, input logic condition);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t", name, $time);
        end
    endtask

    // Launch a word and wait for the acknowledge, as the reference side would.
    task automatic send(input logic [7:0] coarse, input logic [11:0] fine);
        word_coarse = coarse;
        word_fine = fine;
        req = !req;
        wait (ack == req);
        repeat (2) @(posedge ck4);
        #0.1;
    endtask

    function automatic logic is_thermometer(input logic [9:0] value, input int ones);
        return value == 10'((1 << ones) - 1);
    endfunction

    // MEAN FINE COUNT
    // Over a window the mean count must equal the word to within two counts
    // in the window, since the residue and the dither are both bounded.
    task automatic mean_case(input logic [11:0] fine, input real low, input real high);
        integer sum = 0;
        integer below = 0;
        integer above = 0;
        integer shapes = 0;
        real    mean, expected;
        send(8'd36, fine);
        expected = fine / 256.0;
        for (int n = 0; n < WINDOW; n++) begin
            @(posedge ck4);
            #0.1;
            sum += count;
            if (count < low) below++;
            if (count > high) above++;
            if (!is_thermometer(fine_en, count)) shapes++;
        end
        mean = real'(sum) / WINDOW;
        if (expected > 10.0) expected = 10.0;
        check($sformatf("mean %.4f for word %.4f", mean, fine / 256.0),
              mean > expected - 2.0 / WINDOW && mean < expected + 2.0 / WINDOW);
        check($sformatf("count range for word %.4f", fine / 256.0), below == 0 && above == 0);
        check($sformatf("thermometer for word %.4f", fine / 256.0), shapes == 0);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 10);
        #20 rst_n = 1'b1;
        repeat (3) @(posedge ck4);

        // MEAN FINE COUNT
        mean_case(12'h500, 4.0, 6.0);
        mean_case(12'h540, 4.0, 6.0);
        mean_case(12'h380, 2.0, 4.0);
        mean_case(12'h7ff, 6.0, 8.0);
        mean_case(12'h101, 0.0, 2.0);
        mean_case(12'h1ff, 0.0, 2.0);
        mean_case(12'h9c0, 8.0, 10.0);

        // CLAMP
        mean_case(12'ha80, 9.0, 10.0);
        mean_case(12'hf00, 10.0, 10.0);

        // DITHER
        // A word of 5 + 1/256 carries exactly every 256 cycles with no dither. The
        // dither must make those intervals vary.
        begin
            integer since, first, varied, carries;
            send(8'd36, 12'h501);
            since = 0;
            first = 0;
            varied = 0;
            carries = 0;
            for (int n = 0; n < 8192; n++) begin
                @(posedge ck4);
                #0.1;
                since++;
                if (count > 4'd5) begin
                    if (carries == 1) first = since;
                    else if (carries > 1 && since != first) varied++;
                    carries++;
                    since = 0;
                end
            end
            check("dither varies the carry interval", carries > 20 && varied > 5);
        end

        // STOPPED MODULATOR
        enable = 1'b0;
        send(8'd36, 12'h5c0);
        begin
            integer moves;
            moves = 0;
            for (int n = 0; n < 64; n++) begin
                @(posedge ck4);
                #0.1;
                if (count != 4'd5) moves++;
            end
            check("stopped modulator holds the integer", moves == 0);
        end
        enable = 1'b1;

        // COARSE THERMOMETER
        foreach (coarse_cases[i]) begin
            logic [M-1:0] expected;
            send(coarse_cases[i], 12'h500);
            expected = '0;
            for (int k = 0; k < M; k++) expected[k] = (k < coarse_cases[i]);
            check($sformatf("coarse thermometer %0d", coarse_cases[i]), coarse_en == expected);
        end

        // SAME EDGE
        // Both enables must take the new word on one modulator edge.
        send(8'd30, 12'h200);
        begin
            integer edges;
            edges = 0;
            word_coarse = 8'd40;
            word_fine = 12'h800;
            req = !req;
            while (edges < 8 && coarse_en[39:30] == '0) begin
                check("fine before the move at 1..3", count >= 1 && count <= 3);
                @(posedge ck4);
                #0.1;
                edges++;
            end
            check("coarse moves to 40 cells", coarse_en == {{(M - 40){1'b0}}, {40{1'b1}}});
            check("fine moves with coarse to 7..9", count >= 7 && count <= 9);
        end

        // HANDSHAKE
        begin
            integer wait_edges;
            wait_edges = 0;
            word_fine = 12'h600;
            req = !req;
            while (ack != req && wait_edges < 10) begin
                @(posedge ck4);
                #0.1;
                wait_edges++;
            end
            check("ack after 2 to 3 edges", wait_edges >= 2 && wait_edges <= 3);
        end

        // REQ ON THE CAPTURE EDGE
        // req and the word change first in the time step of a modulator edge,
        // where the first synchronizer stage takes req at once, and then just
        // after an edge, where it takes req at the next, as a first stage that
        // settles to the old value would. The fraction's load enable comes from
        // that stage, so a stage that settles late could leave the fraction
        // registers part old and part new for one cycle. Such a part load is
        // written into them after the first load edge; the next edge, with ack
        // still behind req, must load the fraction whole, and the word must
        // then be taken whole and its mean kept.
        for (int late = 0; late < 2; late++) begin
            logic [11:0] old_fine, new_fine;
            logic signed [9:0] mixed;
            integer sum, edges;
            real mean;
            old_fine = word_fine;
            new_fine = (old_fine == 12'h5e1) ? 12'h31f : 12'h5e1;
            @(posedge ck4);
            if (late) #0.01;
            word_coarse = 8'd36;
            word_fine = new_fine;
            req = !req;
            #0.1;
            edges = 0;
            while (dut.req_sync[0] == dut.ack && edges < 4) begin
                @(posedge ck4);
                #0.1;
                edges++;
            end
            check(late ? "first stage takes req at the next edge" : "first stage takes req at its edge",
                  edges == late);
            @(posedge ck4);
            #0.1;
            check("fraction loaded after the first stage", dut.fraction_down == $signed({2'b00, new_fine[7:0]}) - 10'sd1);
            mixed = {dut.fraction_down[9:4], 4'(old_fine[3:0] - 4'd1)};
            dut.fraction_down = mixed;
            dut.fraction_up = mixed + 10'sd2;
            @(posedge ck4);
            #0.1;
            check("part load replaced by the whole fraction at the next edge",
                  dut.fraction_down == $signed({2'b00, new_fine[7:0]}) - 10'sd1
                  && dut.fraction_up == $signed({2'b00, new_fine[7:0]}) + 10'sd1);
            wait (ack == req);
            @(posedge ck4);
            #0.1;
            check("integer and band taken with the fraction", dut.whole == new_fine[11:8] && dut.coarse_word == 8'd36);
            sum = 0;
            for (int n = 0; n < WINDOW; n++) begin
                @(posedge ck4);
                #0.1;
                sum += count;
            end
            mean = real'(sum) / WINDOW;
            check($sformatf("mean %.4f after a part load, word %.4f", mean, new_fine / 256.0),
                  mean > new_fine / 256.0 - 2.0 / WINDOW && mean < new_fine / 256.0 + 2.0 / WINDOW);
        end

        $display("sdm_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "sdm_tb failed");
        $finish;
    end

endmodule
