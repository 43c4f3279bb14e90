`timescale 1ns/1ps

module hv_sar_smoke_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal_req = 1'b0;
    logic       cmp = 1'b0;
    logic       trim_load = 1'b0;
    logic [5:0] trim_code = 6'b0;
    logic       trim_half = 1'b0;
    logic       fd = 1'b0;
    logic       pair = 1'b0;
    logic       ena = 1'b1;
    logic [5:0] code;
    logic       half;
    logic       strobe;
    logic       done;
    logic       fd_sel;
    logic       pair_sel;
    logic       ena_sel;
    logic       connect;

    hv_sar dut (.*);

    // the trials that the design gives a settling cycle, each adding one cycle to a search
    function automatic int long_trials();
        int count;
        count = 0;
        for (int index = 0; index < 5; index++)
            count += dut.LONG_TRIALS[index];
        return count;
    endfunction

    always #500 clk = ~clk;

    // ideal comparator, offset of each pair in LSB, decision held from the strobe
    real offset = 0.0;
    real second_offset = 0.0;
    real level;
    always @(posedge strobe) begin
        level = (code[5] ? 1.0 : -1.0) * (code[4:0] + (half ? 0.5 : 0.0));
        cmp <= ((pair_sel ? second_offset : offset) - level > 0.0);
    end

    // edge count since the last reset release, and the cycles that strobed
    int edges = 0;
    int strobes = 0;
    int first_strobe = 0;
    int last_strobe = 0;
    int done_cycle = 0;
    int strobe_errors = 0;

    always @(posedge clk) begin
        if (rst_n) edges <= edges + 1;
        #1 if (strobe) strobe_errors++;
        if (done && done_cycle == 0) done_cycle = edges;
    end

    always @(negedge clk) #1 if (strobe) begin
        if (strobes == 0) first_strobe = edges;
        last_strobe = edges;
        strobes++;
    end

    int passed = 0;
    int failed = 0;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) passed++; else failed++;
        $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
    endtask

    task automatic clear_counts();
        strobes = 0;
        first_strobe = 0;
        last_strobe = 0;
        done_cycle = 0;
        strobe_errors = 0;
    endtask

    function automatic logic [5:0] expected(input real value);
        int magnitude;
        magnitude = $rtoi(value > 0.0 ? value : -value);
        if (magnitude > 31) magnitude = 31;
        return {value > 0.0, magnitude[4:0]};
    endfunction

    task automatic restart_from_reset();
        rst_n = 1'b0;
        edges = 0;
        clear_counts();
        #2200 rst_n = 1'b1;
    endtask

    // a cal_req two cycles wide, then time for a search of both pairs and a mode change
    task automatic short_request();
        clear_counts();
        @(posedge clk) #200 cal_req = 1'b1;
        repeat (2) @(posedge clk);
        #200 cal_req = 1'b0;
        repeat (20 + 2 * long_trials()) @(posedge clk);
        #10;
    endtask

    // Sign strobed in cycle 5 and the five trials after it, each long trial one cycle
    // later, then done on the next edge.
    task automatic power_up_case(input real value);
        string detail;
        offset = value;
        restart_from_reset();
        repeat (14 + long_trials()) @(posedge clk);
        #10;
        detail = $sformatf("offset %0.2f code %b half %b done at %0d strobes %0d in cycles %0d-%0d",
                           value, code, half, done_cycle, strobes, first_strobe, last_strobe);
        report($sformatf("search %0.2f", value),
               code === expected(value) && half === 1'b1 && done_cycle == 11 + long_trials() &&
               strobes == 6 && first_strobe == 5 && last_strobe == 10 + long_trials() &&
               strobe_errors == 0, detail);
    endtask

    real offsets [6] = '{3.6, -0.2, 7.9, -8.3, 31.7, -0.6};

    initial begin
        rst_n = 1'b0;
        #1 report("reset state", {code, half, strobe, done, fd_sel, pair_sel, ena_sel, connect} === 13'b10,
                  $sformatf("%b %b %b %b %b %b %b %b", code, half, strobe, done, fd_sel, pair_sel, ena_sel,
                            connect));

        foreach (offsets[i]) power_up_case(offsets[i]);

        // cal_req held high for many cycles starts exactly one search of each pair
        offset = -5.4;
        second_offset = 9.1;
        clear_counts();
        @(posedge clk) #200 cal_req = 1'b1;
        repeat (30 + 2 * long_trials()) @(posedge clk);
        #10;
        report("held cal_req",
               strobes == 12 && code === expected(offset) && half && done && strobe_errors == 0,
               $sformatf("strobes %0d code %b half %b done %b", strobes, code, half, done));

        // each pair keeps its own code
        pair = 1'b1;
        repeat (4) @(posedge clk);
        #10;
        report("pair 1 kept", pair_sel === 1'b1 && code === expected(second_offset) && half && done &&
               strobes == 12, $sformatf("pair_sel %b code %b half %b done %b", pair_sel, code, half, done));
        pair = 1'b0;
        repeat (4) @(posedge clk);
        #10;
        report("pair 0 kept", pair_sel === 1'b0 && code === expected(offset) && half && done && strobes == 12,
               $sformatf("pair_sel %b code %b half %b done %b", pair_sel, code, half, done));
        cal_req = 1'b0;
        repeat (4) @(posedge clk);

        // trim_load overrides the code and blocks the search
        clear_counts();
        trim_code = 6'b101010;
        trim_half = 1'b0;
        trim_load = 1'b1;
        repeat (4) @(posedge clk);
        #10;
        report("trim load", code === trim_code && half === 1'b0 && done === 1'b1,
               $sformatf("code %b half %b done %b", code, half, done));
        trim_load = 1'b0;
        cal_req = 1'b0;
        repeat (12) @(posedge clk);
        #10;
        report("trim kept", code === 6'b101010 && done === 1'b1 && strobes == 0,
               $sformatf("code %b done %b strobes %0d", code, done, strobes));

        // trim_load high at reset release: no power-up search
        trim_load = 1'b1;
        trim_code = 6'b000111;
        trim_half = 1'b1;
        restart_from_reset();
        repeat (14 + long_trials()) @(posedge clk);
        #10;
        report("trim at reset", strobes == 0 && code === 6'b000111 && half === 1'b1 && done === 1'b1,
               $sformatf("strobes %0d code %b half %b done %b", strobes, code, half, done));

        // fd alone leaves the mode, and the next cal_req takes it
        trim_load = 1'b0;
        repeat (4) @(posedge clk);
        fd = 1'b1;
        repeat (10) @(posedge clk);
        #10;
        report("fd alone", fd_sel === 1'b0 && code === 6'b000111 && done === 1'b1,
               $sformatf("fd_sel %b code %b done %b", fd_sel, code, done));
        offset = 12.3;
        short_request();
        report("fd by cal_req",
               fd_sel === 1'b1 && strobes == 12 && code === expected(offset) && half && done &&
               strobe_errors == 0,
               $sformatf("fd_sel %b strobes %0d code %b half %b done %b", fd_sel, strobes, code, half, done));

        // After a reset on pair 0, pair 1 has no code: done stays low until a cal_req,
        // which must still be taken.
        second_offset = -20.2;
        restart_from_reset();
        repeat (14 + long_trials()) @(posedge clk);
        pair = 1'b1;
        repeat (4) @(posedge clk);
        #10;
        report("pair with no code", pair_sel === 1'b1 && code === 6'b0 && half === 1'b0 && done === 1'b0,
               $sformatf("pair_sel %b code %b half %b done %b", pair_sel, code, half, done));
        short_request();
        report("cal_req with done low",
               pair_sel === 1'b1 && strobes == 12 && code === expected(second_offset) && half && done &&
               strobe_errors == 0,
               $sformatf("pair_sel %b strobes %0d code %b half %b done %b", pair_sel, strobes, code, half,
                         done));

        // Sleep and wake: done and the switches drop with ena, the code stays on the
        // pins, and a wake applies it and closes the switches on the third edge after
        // ena rises, without a strobe, with done WAKE_WAIT edges later.
        clear_counts();
        @(posedge clk) #200 ena = 1'b0;
        repeat (6) @(posedge clk);
        #10;
        report("sleep", !ena_sel && !done && !connect && code === expected(second_offset) && half,
               $sformatf("ena_sel %b done %b connect %b code %b half %b", ena_sel, done, connect, code,
                         half));
        @(posedge clk) #200 ena = 1'b1;
        repeat (3) @(posedge clk);
        #10;
        report("wake, switches closed at once",
               ena_sel && connect && !done && code === expected(second_offset),
               $sformatf("ena_sel %b connect %b done %b code %b", ena_sel, connect, done, code));
        repeat (dut.WAKE_WAIT) @(posedge clk);
        #10;
        report("wake, done after the wait",
               done && connect && code === expected(second_offset) && strobes == 0,
               $sformatf("done %b connect %b code %b strobes %0d", done, connect, code, strobes));

        // ena low at reset release: the power-up search runs, then the sensor sleeps
        ena = 1'b0;
        pair = 1'b0;
        offset = -14.6;
        restart_from_reset();
        repeat (14 + long_trials()) @(posedge clk);
        #10;
        report("ena low at reset",
               strobes == 6 && done_cycle == 0 && !ena_sel && !connect && code === expected(offset) && half,
               $sformatf("strobes %0d done at %0d ena_sel %b connect %b code %b half %b", strobes, done_cycle,
                         ena_sel, connect, code, half));
        ena = 1'b1;

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
