`timescale 1ps / 1fs
// Reset test of aaric_logic: every output must be known while reset is held, from its
// first picosecond, and for 400 reference cycles after its release, with the three
// clocks free-running at unrelated phases and the flop's decision alternating.
// Prints each output bit found unknown, once, and reset_unknowns, their count.
module reset_tb;

    localparam int M = aaric_dco_pkg::CELLS;

    logic ref_clk = 1'b0, div = 1'b0, ck4 = 1'b0, early = 1'b0;
    logic rst_n;                      // unknown at power-up, then held low from time 0
    initial rst_n = 1'b0;
    logic [3:0]   reg_address = 4'h1;
    logic [15:0]  reg_write_data = 16'h0000;
    logic         reg_write = 1'b0;

    logic [M-1:0] coarse_en;
    logic [9:0]   fine_en;
    logic [3:0]   cp_trim;
    logic [2:0]   p;
    logic         cp_en, vp_hold, bias_en, lock, cal_failed;
    logic [15:0]  reg_read_data;

    aaric_logic dut (
        .ref_clk, .div, .ck4, .rst_n, .early, .coarse_en, .fine_en, .cp_trim, .p, .cp_en,
        .vp_hold, .bias_en, .reg_address, .reg_write_data, .reg_write, .reg_read_data,
        .lock, .cal_failed
    );

    initial begin
        #3100;
        forever #10000 ref_clk = !ref_clk;
    end
    initial begin
        #7300;
        forever #10100 div = !div;
    end
    initial begin
        #1700;
        forever #2667 ck4 = !ck4;
    end
    always @(posedge ref_clk) early <= #100 !early;

    localparam int WIDTH = M + 10 + 4 + 3 + 3 + 16 + 2;

    int               unknowns = 0;
    logic [WIDTH-1:0] seen = '0;      // bits already found unknown, each counted once

    task automatic look(input string when);
        logic [WIDTH-1:0] all;
        all = {coarse_en, fine_en, cp_trim, p, cp_en, vp_hold, bias_en, reg_read_data, lock, cal_failed};
        for (int i = 0; i < $bits(all); i++) begin
            if (all[i] !== 1'b0 && all[i] !== 1'b1 && !seen[i]) begin
                seen[i] = 1'b1;
                unknowns++;
                begin
                    $display("unknown output bit %0d of {coarse_en, fine_en, cp_trim, p, cp_en, vp_hold, bias_en, reg_read_data, lock, cal_failed} %s", i, when);
                end
            end
        end
    endtask

    initial begin
        #1;
        look("at 1 ps in reset");
        // Every register address is read while reset holds.
        for (int a = 0; a < 16; a++) begin
            reg_address = 4'(a);
            #500;
            look($sformatf("in reset, address %0d", a));
        end
        #200000;
        look("after 200 ns in reset");
        @(negedge ref_clk);
        rst_n = 1'b1;
        for (int n = 0; n < 400; n++) begin
            @(negedge ref_clk);
            reg_address = 4'(n % 16);
            #1;
            look($sformatf("%0d reference cycles after release", n));
        end
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
