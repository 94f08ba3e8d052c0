`timescale 1ps / 1ps

// The co-simulated logic brought into its run phase by its clock burst, against a manual start from the pins.
module run_start_tb;

    localparam int RUN_AT    = 500;
    localparam int FIRST_REF = 3000;        // first reference edge at the pins
    localparam int REF_HALF  = 10000;
    localparam int CK4_HALF  = 2667;
    localparam int COARSE    = 81;
    localparam logic [11:0] FINE = 12'h580; // 5.5 cells

    logic ref_pin = 1'b0, div = 1'b0, early = 1'b0, ck4_pin = 1'b0, rst_n = 1'b1;
    logic [4:0] pins;

    assign pins = {ref_pin, div, early, ck4_pin, rst_n};

    // STARTS
    logic [9:0]   fine_burst, fine_manual;
    logic [255:0] matrix_burst, matrix_manual;
    logic [9:0]   control_burst, control_manual;

    cosim_top #(.PRESET_COARSE(COARSE), .PRESET_FINE(FINE), .START_LOCKED(1'b1), .TRIM(4'd7), .NDIV(4'd15),
                .RUN_AT(RUN_AT)) burst (
        .pins, .fine_en(fine_burst), .coarse_en_0(matrix_burst[31:0]), .coarse_en_1(matrix_burst[63:32]),
        .coarse_en_2(matrix_burst[95:64]), .coarse_en_3(matrix_burst[127:96]),
        .coarse_en_4(matrix_burst[159:128]), .coarse_en_5(matrix_burst[191:160]),
        .coarse_en_6(matrix_burst[223:192]), .coarse_en_7(matrix_burst[255:224]),
        .control(control_burst), .fine_word(), .status()
    );

    cosim_top #(.PRESET_COARSE(COARSE), .PRESET_FINE(FINE), .START_LOCKED(1'b1), .TRIM(4'd7),
                .NDIV(4'd15)) manual (
        .pins, .fine_en(fine_manual), .coarse_en_0(matrix_manual[31:0]), .coarse_en_1(matrix_manual[63:32]),
        .coarse_en_2(matrix_manual[95:64]), .coarse_en_3(matrix_manual[127:96]),
        .coarse_en_4(matrix_manual[159:128]), .coarse_en_5(matrix_manual[191:160]),
        .coarse_en_6(matrix_manual[223:192]), .coarse_en_7(matrix_manual[255:224]),
        .control(control_manual), .fine_word(), .status()
    );

    // PINS
    // Reset from 50 to 350 ps, the ring's fout/4 from 1.3 ns and the reference
    // from FIRST_REF, as the loop bench's decks give them.
    initial begin
        #50 rst_n = 1'b0;
        #300 rst_n = 1'b1;
    end

    initial begin
        #1300;
        forever #(CK4_HALF) ck4_pin = !ck4_pin;
    end

    initial begin
        #(FIRST_REF);
        forever begin
            ref_pin = 1'b1;
            #(REF_HALF) ref_pin = 1'b0;
            #(REF_HALF);
        end
    end

    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input logic condition, input string detail = "");
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t ps %s", name, $time, detail);
        end
    endtask

    // EDGES THE LOGIC SEES
    int ref_edges_burst = 0, ref_edges_manual = 0;

    always @(posedge burst.ref_clk) ref_edges_burst++;
    always @(posedge manual.ref_clk) ref_edges_manual++;

    function automatic int ones(input logic [255:0] cells);
        int count = 0;
        for (int k = 0; k < 256; k++) count += cells[k];
        return count;
    endfunction

    // control is {cp_trim[3:0], p[2:0], cp_en, vp_hold, bias_en}
    initial begin
        #(FIRST_REF - 1);
        check("burst: five reference edges before the first at the pins", ref_edges_burst == 5,
              $sformatf("(%0d)", ref_edges_burst));
        check("burst: in its run phase", burst.dut.phase == 3'd3, $sformatf("(phase %0d)", burst.dut.phase));
        check("burst: pump enabled", control_burst[2] === 1'b1);
        check("burst: VP released", control_burst[1] === 1'b0);
        check("burst: integral path at the lock gain", burst.dut.gear === 1'b1);
        check("burst: modulator holds the preset word",
              burst.dut.modulator.ack === burst.dut.integral_path.req && burst.dut.modulator.whole == FINE[11:8]);
        check("burst: enables from the modulator", burst.delivered === 1'b1);
        check("burst: the preset band", ones(matrix_burst) == COARSE, $sformatf("(%0d)", ones(matrix_burst)));
        check("burst: fine cells about the word", (fine_burst == 10'h00f || fine_burst == 10'h01f || fine_burst == 10'h03f),
              $sformatf("(%b)", fine_burst));
        check("manual: no reference edge yet", ref_edges_manual == 0);
        check("manual: pump off", control_manual[2] === 1'b0);
        check("manual: preset band and integer", ones(matrix_manual) == COARSE && fine_manual == 10'h01f);

        // The manual start enables the pump on its fourth reference edge.
        repeat (3) @(posedge ref_pin);
        #(2 * REF_HALF - 1);
        check("manual: pump off before its fourth edge", control_manual[2] === 1'b0);
        #2;
        check("manual: pump on at its fourth edge", control_manual[2] === 1'b1);
        check("burst: pump still on", control_burst[2] === 1'b1);
        check("burst: every reference edge since taken", ref_edges_burst == 9, $sformatf("(%0d)", ref_edges_burst));

        $display("run_start_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "run_start_tb failed");
        $finish;
    end

endmodule
