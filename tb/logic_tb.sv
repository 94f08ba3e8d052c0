`timescale 1ps / 1fs
// Self-checking bench of aaric_logic closed around the twin of the loop. One case a run,
// chosen by plusargs; benches/logic.py runs the cases and reads the CHECK lines.
//
//   +case=cold|cal|new_n|restart|drift|lost|registers|preset
//   +tmax=S +beta=X +beta_fine=X +kdp=HZ_PER_V   the corner's period equation
//   +ndiv=N +offset=PS +ceiling=MHZ               ratio, reference start, highest frequency allowed
//   +div_start=K                                  ring cycles already counted by the divider at time 0
//   +scale=X                                      Tmax scale at reset, for a calibration that can't succeed
//   +band=CODE +fine=WORD                         preset of the preset and drift cases, fine word in LSB
//   +direction=1|-1                               drift that slows the ring (band up) or speeds it (band down)
//
// Each lock prints lock_time_us: from reset release, or from the step in the lost case's
// second lock and from the end of the register write of the new ratio in the new_n case's.
module logic_tb;

    localparam real REF_HALF  = 10000.0;   // ps, 50 MHz
    localparam real LOCK_TIME = 15.0;      // us, the lock-time row
    localparam int  M         = aaric_dco_pkg::CELLS;

    // CLOCK AND RESET
    logic ref_clk = 1'b0;
    logic rst_n;                    // unknown at power-up; each case drives it low at time 0
    real  offset = 0.0;

    initial begin
        #(offset);
        forever #(REF_HALF) ref_clk = !ref_clk;
    end

    // LOGIC AND TWIN
    logic         div, ck4, early, cp_en, vp_hold, bias_en, lock, cal_failed;
    logic [M-1:0] coarse_en;
    logic [9:0]   fine_en;
    logic [3:0]   cp_trim;
    logic [2:0]   p;
    logic [3:0]   reg_address = 4'd0;
    logic [15:0]  reg_write_data = 16'd0;
    logic         reg_write = 1'b0;
    logic [15:0]  reg_read_data;

    aaric_logic dut (
        .ref_clk, .div, .ck4, .rst_n, .early, .coarse_en, .fine_en, .cp_trim, .p, .cp_en,
        .vp_hold, .bias_en, .reg_address, .reg_write_data, .reg_write, .reg_read_data,
        .lock, .cal_failed
    );

    pll_twin #(.M(M)) twin (
        .ref_clk, .coarse_en, .fine_en, .cp_trim, .p, .cp_en, .vp_hold, .bias_en,
        .div, .ck4, .early
    );

    // CHECKS
    int failures = 0;

    task automatic check(input string name, input logic condition, input string detail = "");
        $display("CHECK %s %s %s", condition ? "PASS" : "FAIL", name, detail);
        if (!condition) failures++;
    endtask

    // REGISTER PORT
    // Writes are taken on a reference edge; reads are combinational.
    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_address = address;
        reg_write_data = data;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        @(negedge ref_clk);
        reg_address = address;
        #1;
        data = reg_read_data;
    endtask

    // WATCHES
    realtime released_at = 0.0;
    realtime locked_at = -1.0;
    int      lock_falls = 0;
    int      fail_rises = 0;
    int      band_moves = 0;

    always @(posedge lock) if (locked_at < 0.0) locked_at = $realtime;
    always @(negedge lock) if (rst_n) lock_falls++;
    always @(posedge cal_failed) fail_rises++;
    always @(posedge ref_clk) if (dut.band_move) band_moves++;
    int      searches = 0;

    always @(posedge ref_clk) if (dut.search_start) searches++;
    int      ratio_changes = 0;

    always @(posedge ref_clk) if (dut.new_ndiv) ratio_changes++;
    always @(posedge ref_clk) begin
        if (dut.lost_run)   $display("note: lock lost on a one-sided run at %.3f us", microseconds($realtime));
        if (dut.lost_count) $display("note: lock lost on the divided count at %.3f us", microseconds($realtime));
        if (dut.band_move)  $display("note: band move to %0d at %.3f us", dut.coarse, microseconds($realtime));
    end

    function automatic real microseconds(input realtime t);
        return t * 1.0e-6;
    endfunction

    task automatic wait_us(input real us);
        #(us * 1.0e6);
    endtask

    // Waits for lock from now, up to limit microseconds; returns its time from start in us or -1.
    task automatic wait_lock(input realtime start, input real limit, output real taken);
        realtime deadline;
        deadline = start + limit * 1.0e6;
        while (!lock && $realtime < deadline) @(posedge ref_clk);
        taken = lock ? microseconds($realtime - start) : -1.0;
    endtask

    // Divided frequency against the reference over a span: div edges per reference edge.
    // The span starts and ends half a period away from the reference edges, where a
    // locked div edge can't fall.
    task automatic check_ratio(input string name, input real us);
        int refs, divs;
        refs = 0;
        divs = 0;
        @(negedge ref_clk);
        fork
            begin
                fork
                    forever @(posedge ref_clk) refs++;
                    forever @(posedge div) divs++;
                join_none
                wait_us($ceil(us * 50.0) / 50.0);
                disable fork;
            end
        join
        check(name, divs >= refs - 1 && divs <= refs + 1, $sformatf("(%0d div edges to %0d reference edges)", divs, refs));
    endtask

    // Holds reset for 100 ns, releases it, and returns once the reset has passed the
    // reference domain's synchronizer, so that the next write is taken.
    task automatic release_reset();
        rst_n = 1'b0;
        #(100000.0);
        @(negedge ref_clk);
        rst_n = 1'b1;
        released_at = $realtime;
        locked_at = -1.0;
        repeat (3) @(negedge ref_clk);
    endtask

    task automatic reset_and_release(input logic [3:0] ndiv);
        // The ratio is written while the bias settles, before the search starts.
        release_reset();
        if (ndiv != 4'd15) write_register(4'h0, {12'd0, ndiv});
    endtask

    // CASES
    string case_name;
    real   tmax, beta, beta_fine, kdp, ceiling, scale, fine_word;
    int    ndiv, band, div_start, direction, trim_all;

    task automatic cold_start();
        real taken;
        reset_and_release(4'(ndiv));
        // +trim_all writes one trim to every band group while the bias settles,
        // so that the search and acquisition run at that pump current.
        if (trim_all >= 0) begin
            write_register(4'h6, {4{4'(trim_all)}});
            write_register(4'h7, {4{4'(trim_all)}});
        end
        wait_lock(released_at, 40.0, taken);
        check("locks", lock, "");
        $display("lock_time_us = %.3f", taken);
        check("lock within the lock-time row", taken > 0.0 && taken <= LOCK_TIME, $sformatf("(%.3f us)", taken));
        if (lock) begin
            check_ratio("divided count right after lock", 20.0);
            check("holds lock", lock && lock_falls == 0, $sformatf("(%0d losses)", lock_falls));
        end
        check("no calibration failure", fail_rises == 0 && !cal_failed);
    endtask

    task automatic calibration_fails();
        real taken;
        reset_and_release(4'(ndiv));
        wait_us(LOCK_TIME);
        check("calibration failed flag", cal_failed);
        wait_lock($realtime, 25.0, taken);
        check("never locks", locked_at < 0.0 && !lock);
        check("band search stopped", !dut.search.busy);
    endtask

    task automatic new_ratio();
        real          taken;
        realtime      written;
        logic [15:0]  data;
        reset_and_release(4'd15);
        wait_lock(released_at, 40.0, taken);
        $display("lock_time_us = %.3f", taken);
        check("locks at 15", lock, $sformatf("(%.3f us)", taken));
        wait_us(5.0);
        write_register(4'h0, 16'h000a);
        written = $realtime;
        repeat (4) @(posedge ref_clk);
        check("lock cleared by a new ratio", !lock);
        read_register(4'h1, data);
        check("search rerun", data[6:4] == 3'd2, $sformatf("(phase %0d)", data[6:4]));
        locked_at = -1.0;
        wait_lock(written, 40.0, taken);
        $display("lock_time_us = %.3f", taken);
        check("relocks at 10 within the lock-time row", taken > 0.0 && taken <= LOCK_TIME, $sformatf("(%.3f us)", taken));
        if (lock) check_ratio("divided count right at 10", 20.0);
    endtask

    // A restart written in lock clears lock, runs the band search again and relocks.
    task automatic restart_in_lock();
        real         taken;
        realtime     written;
        int          searched;
        logic [15:0] data;
        reset_and_release(4'(ndiv));
        wait_lock(released_at, 40.0, taken);
        $display("lock_time_us = %.3f", taken);
        check("locks", lock, $sformatf("(%.3f us)", taken));
        wait_us(5.0);
        searched = searches;
        write_register(4'h0, 16'h0100 | 16'(ndiv));
        written = $realtime;
        repeat (4) @(posedge ref_clk);
        check("lock cleared by restart", !lock);
        read_register(4'h1, data);
        check("search rerun", data[6:4] == 3'd2 && searches == searched + 1,
              $sformatf("(phase %0d, %0d search starts)", data[6:4], searches - searched));
        locked_at = -1.0;
        wait_lock(written, 40.0, taken);
        $display("lock_time_us = %.3f", taken);
        check("relocks within the lock-time row", taken > 0.0 && taken <= LOCK_TIME, $sformatf("(%.3f us)", taken));
        if (lock) check_ratio("divided count right after the restart", 20.0);
        check("no calibration failure", fail_rises == 0 && !cal_failed);
    endtask

    // Started in lock near one end of the fine row, the ring drifts steadily by 15 kHz/us,
    // a fifth to a third of what the locking gain can follow at the three corners, slower
    // with direction 1 and faster with -1, until the integral path has moved the band one
    // code the same way and for 30 us after.
    task automatic drift();
        real     taken, rate, value;
        int      falls, moves, coarse_start;
        realtime started;
        preset_release();
        wait_lock(released_at, 40.0, taken);
        $display("lock_time_us = %.3f", taken);
        check("locks from the preset", lock, $sformatf("(%.3f us)", taken));
        wait_us(2.0);
        falls = lock_falls;
        moves = band_moves;
        coarse_start = dut.coarse;
        rate = direction * 15.0e3 / 750.0e6;
        value = 1.0;
        started = $realtime;
        while (band_moves == moves && $realtime - started < 400.0e6) begin
            wait_us(0.1);
            value += rate * 0.1;
            twin.rescale(value);
        end
        check("band moved under drift", band_moves > moves, $sformatf("(coarse %0d to %0d after %.1f us)",
              coarse_start, dut.coarse, microseconds($realtime - started)));
        check("band moved with the drift", dut.coarse == coarse_start + direction,
              $sformatf("(coarse %0d to %0d, direction %0d)", coarse_start, dut.coarse, direction));
        for (int i = 0; i < 300; i++) begin
            wait_us(0.1);
            value += rate * 0.1;
            twin.rescale(value);
        end
        check("no loss of lock across the band move", lock && lock_falls == falls,
              $sformatf("(%0d losses)", lock_falls - falls));
        check_ratio("divided count right after the move", 10.0);
    endtask

    // A step in the ring's speed larger than the fine row can follow loses lock, and the
    // logic finds the band again.
    task automatic lost_lock();
        real     taken;
        realtime jumped;
        reset_and_release(4'(ndiv));
        wait_lock(released_at, 40.0, taken);
        $display("lock_time_us = %.3f", taken);
        check("locks", lock, $sformatf("(%.3f us)", taken));
        wait_us(5.0);
        twin.rescale(1.04);
        jumped = $realtime;
        while (lock && $realtime - jumped < 20.0e6) @(posedge ref_clk);
        check("loses lock after a 4% step", !lock, $sformatf("(after %.2f us)", microseconds($realtime - jumped)));
        locked_at = -1.0;
        wait_lock(jumped, 60.0, taken);
        $display("lock_time_us = %.3f", taken);
        check("relocks", lock, $sformatf("(%.3f us after the step)", taken));
        if (lock) check_ratio("divided count right after relock", 20.0);
    endtask

    // Manual start from a preset band and word at the lock gain, as the transistor
    // benches start.
    task automatic preset_release();
        release_reset();
        write_register(4'h4, 16'(band));
        write_register(4'h5, 16'($rtoi(fine_word * 256.0 + 0.5)));
        write_register(4'h0, 16'h0050 | 16'(ndiv));
    endtask

    task automatic preset_start();
        real taken;
        preset_release();
        wait_lock(released_at, 40.0, taken);
        $display("lock_time_us = %.3f", taken);
        check("locks from the preset", lock, $sformatf("(%.3f us)", taken));
        check("stays in the preset band", dut.coarse >= band - 1 && dut.coarse <= band + 1,
              $sformatf("(band %0d, preset %0d)", dut.coarse, band));
        if (lock) check_ratio("divided count right", 10.0);
    endtask

    task automatic registers();
        logic [15:0] data;
        int          changed;
        int          refused [4] = '{0, 7, 8, 9};
        logic [3:0]  addresses [13];
        logic [15:0] values [13];
        string       names [13];
        rst_n = 1'b0;
        #(100000.0);
        addresses = '{4'h0, 4'h1, 4'h4, 4'h5, 4'h6, 4'h7, 4'h8, 4'h9, 4'ha, 4'hb, 4'hc, 4'hd, 4'he};
        values = '{16'h000f, 16'h0000, 16'(aaric_dco_pkg::BAND_750), 16'h0500,
                   aaric_trim_pkg::TRIM_TABLE[15:0], aaric_trim_pkg::TRIM_TABLE[31:16],
                   aaric_dco_pkg::STEP_IN_FINE[15:0], aaric_dco_pkg::STEP_IN_FINE[31:16],
                   aaric_dco_pkg::STEP_IN_FINE[47:32], aaric_dco_pkg::STEP_IN_FINE[63:48],
                   16'h04a3, 16'(aaric_dco_pkg::CODES_PER_STEP), 16'h0010};
        names = '{"CONTROL", "STATUS", "PRESET_BAND", "PRESET_FINE", "TRIM_LOW", "TRIM_HIGH",
                  "FRACTION_0", "FRACTION_1", "FRACTION_2", "FRACTION_3", "GAIN", "SEARCH", "SETTLE"};
        // In reset
        for (int i = 0; i < 13; i++) begin
            reg_address = addresses[i];
            #1;
            check($sformatf("reset value of %s", names[i]), reg_read_data === values[i],
                  $sformatf("(%h, expected %h)", reg_read_data, values[i]));
        end
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);
        // Writable registers read back.
        write_register(4'h6, 16'h1234);
        read_register(4'h6, data);
        check("trim table writes", data == 16'h1234 && dut.trims[1] == 4'h3, $sformatf("(%h)", data));
        write_register(4'h9, 16'h5a3c);
        read_register(4'h9, data);
        check("fraction writes", data == 16'h5a3c && dut.fractions[3] == 8'h5a, $sformatf("(%h)", data));
        write_register(4'hc, 16'h0b92);
        read_register(4'hc, data);
        check("gains write", data == 16'h0b92 && dut.k_acquire == 4'd2 && dut.k_lock == 4'd9, $sformatf("(%h)", data));
        write_register(4'hd, 16'h02c0);
        read_register(4'hd, data);
        check("search step writes", data == 16'h02c0, $sformatf("(%h)", data));
        // Ratios outside 10 to 15 leave the ratio as it was, with no new-ratio pulse.
        foreach (refused[i]) begin
            changed = ratio_changes;
            write_register(4'h0, 16'(refused[i]));
            read_register(4'h0, data);
            check($sformatf("ratio %0d refused", refused[i]),
                  data[3:0] == 4'hf && p == 3'd7 && ratio_changes == changed,
                  $sformatf("(%h, p %0d, %0d new-ratio pulses)", data, p, ratio_changes - changed));
        end
        write_register(4'h0, 16'h000a);
        read_register(4'h0, data);
        check("ratio 10 taken", data[3:0] == 4'ha && p == 3'd2, $sformatf("(%h, p %0d)", data, p));
        write_register(4'h0, 16'h000c);
        read_register(4'h0, data);
        check("ratio 12 taken", data[3:0] == 4'hc && p == 3'd4, $sformatf("(%h, p %0d)", data, p));
        read_register(4'h2, data);
        check("band reads the coarse code", data == 16'(dut.coarse), $sformatf("(%h)", data));
        read_register(4'h3, data);
        check("fine reads the word", data == {4'd0, dut.accumulator[15:4]}, $sformatf("(%h)", data));
        read_register(4'hf, data);
        check("unused address reads 0", data == 16'h0000, $sformatf("(%h)", data));
    endtask

    initial begin
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case");
        if (!$value$plusargs("tmax=%f", tmax)) tmax = 3.75e-9;
        if (!$value$plusargs("beta=%f", beta)) beta = 0.11;
        if (!$value$plusargs("beta_fine=%f", beta_fine)) beta_fine = 0.025;
        if (!$value$plusargs("kdp=%f", kdp)) kdp = 0.42e9;
        if (!$value$plusargs("ndiv=%d", ndiv)) ndiv = 15;
        if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
        if (!$value$plusargs("ceiling=%f", ceiling)) ceiling = 1.6e3;
        if (!$value$plusargs("scale=%f", scale)) scale = 1.0;
        if (!$value$plusargs("div_start=%d", div_start)) div_start = 0;
        if (!$value$plusargs("band=%d", band)) band = aaric_dco_pkg::BAND_750;
        if (!$value$plusargs("fine=%f", fine_word)) fine_word = 5.0;
        if (!$value$plusargs("direction=%d", direction)) direction = 1;
        if (!$value$plusargs("trim_all=%d", trim_all)) trim_all = -1;
        twin.tmax = tmax;
        twin.beta = beta;
        twin.beta_fine = beta_fine;
        twin.kdp = kdp;
        twin.scale = scale;
        twin.cycles = div_start;

        if      (case_name == "cold")      cold_start();
        else if (case_name == "cal")       calibration_fails();
        else if (case_name == "new_n")     new_ratio();
        else if (case_name == "restart")   restart_in_lock();
        else if (case_name == "drift")     drift();
        else if (case_name == "lost")      lost_lock();
        else if (case_name == "preset")    preset_start();
        else if (case_name == "registers") registers();
        else $fatal(1, "unknown case %s", case_name);

        $display("highest_mhz = %.1f", twin.highest * 1.0e-6);
        $display("highest_code_mhz = %.1f", twin.highest_code * 1.0e-6);
        $display("ck4_peak_mhz = %.1f", twin.ck4_shortest > 0.0 ? 1.0e6 / twin.ck4_shortest : 0.0);
        if (case_name != "registers")
            check("highest frequency within the divider and prescaler rows", twin.highest * 1.0e-6 <= ceiling,
                  $sformatf("(%.1f MHz, code and VP, against %.0f)", twin.highest * 1.0e-6, ceiling));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
