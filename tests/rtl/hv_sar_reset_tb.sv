`timescale 1ns/1ps

// Reset test of hv_sar from the start that d_cosim gives it
module hv_sar_reset_tb;

    localparam int COPIES = 8;
    localparam int PERIOD = 1000;
    localparam int FIRST_EDGE = PERIOD / 2;
    localparam int FINISH = 50 * PERIOD;

    logic clk = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    int reset_unknowns = 0;

    // the outputs, then the sequencer's state, which is checked too because an unknown
    // there can stay hidden behind a branch for a long time
    localparam int WATCHED = 27;

    function automatic string watched_name(input int index);
        string names [WATCHED] = '{"code[0]", "code[1]", "code[2]", "code[3]", "code[4]", "code[5]",
                                   "half", "done", "strobe", "fd_sel", "pair_sel", "ena_sel", "connect",
                                   "released", "cycle", "searching", "paused", "powered", "hold", "trial",
                                   "both", "valid", "kept_fd", "kept[0]", "kept[1]", "request_seen",
                                   "synchronisers"};
        return names[index];
    endfunction

    // Each copy is released at its own time: after a single rising edge in reset,
    // in the clock-low half, in the clock-high half, and at the end of the 10 us
    // supply ramp of the startup bench. Copy 4 has fd tied high from the start and
    // copy 5 the pair pin, both released in the clock-high half.
    //
    // Copy 5 then moves to pair 0, which has no code yet, and takes a cal_req, so
    // that the valid flags, the kept codes and the request check reach the outputs.
    //
    // Copies 6 and 7 have ena low from the start. Copy 6 sleeps after its power-up
    // search, wakes, moves to pair 1 with no code, takes a cal_req that a sleep cuts
    // short and wakes again. Copy 7 has trim_load high too, so the load puts it to
    // sleep, and it wakes once trim_load has fallen.
    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        localparam int RELEASE = copy == 0 ? 1000 : copy == 1 ? 2250 : copy == 2 ? 3700 :
                                 copy == 3 ? 10000 : copy == 4 ? 4700 : copy == 5 ? 5700 :
                                 copy == 6 ? 2700 : 3250;
        localparam int OFFSET_QUARTERS = copy == 0 ? 13 : copy == 1 ? -27 : copy == 2 ? 34 :
                                         copy == 3 ? -2 : copy == 4 ? 21 : copy == 5 ? -15 :
                                         copy == 6 ? 25 : -6;
        localparam int PAIR_ONE_QUARTERS = copy == 5 ? 29 : -OFFSET_QUARTERS;
        localparam bit FD = copy == 4;
        localparam bit PAIR = copy == 5;
        localparam bit ENA = copy < 6;
        localparam bit TRIM = copy == 7;

        // every input at its start value without an event, and rst_n with no falling edge
        logic       rst_n = 1'b0;
        logic       cal_req = 1'b0;
        logic       cmp = 1'b0;
        logic       trim_load = TRIM;
        logic [5:0] trim_code = TRIM ? 6'b100110 : 6'b0;
        logic       trim_half = TRIM;
        logic       fd = FD;
        logic       pair = PAIR;
        logic       ena = ENA;
        logic [5:0] code;
        logic       half;
        logic       strobe;
        logic       done;
        logic       fd_sel;
        logic       pair_sel;
        logic       ena_sel;
        logic       connect;

        hv_sar dut (.clk(clk), .rst_n(rst_n), .cal_req(cal_req), .cmp(cmp), .trim_load(trim_load),
                    .trim_code(trim_code), .trim_half(trim_half), .fd(fd), .pair(pair), .ena(ena),
                    .code(code), .half(half), .strobe(strobe), .done(done), .fd_sel(fd_sel),
                    .pair_sel(pair_sel), .ena_sel(ena_sel), .connect(connect));

        initial #(RELEASE) rst_n = 1'b1;

        if (PAIR) begin : moves
            initial begin
                #(18 * PERIOD + 300) pair = 1'b0;
                #(5 * PERIOD) cal_req = 1'b1;
                #(2 * PERIOD) cal_req = 1'b0;
                #(16 * PERIOD) pair = 1'b1;
            end
        end

        if (copy == 6) begin : sleeps
            initial begin
                #(18 * PERIOD + 300) ena = 1'b1;
                #(8 * PERIOD) pair = 1'b1;
                #(3 * PERIOD) cal_req = 1'b1;
                #(2 * PERIOD) cal_req = 1'b0;
                #(5 * PERIOD) ena = 1'b0;
                #(4 * PERIOD) ena = 1'b1;
            end
        end

        if (TRIM) begin : trims
            initial begin
                #(12 * PERIOD + 300) trim_load = 1'b0;
                #(3 * PERIOD) ena = 1'b1;
            end
        end

        always @(negedge dut.rst_n)
            if ($time < FIRST_EDGE)
                $fatal(1, "rst_n fell at %0t, so the start is not the one d_cosim gives", $time);

        // comparator with a hidden offset for each pair, as in the self-checking bench
        int correction;

        int offset;

        always @(posedge strobe) begin
            correction = 54 * code[4:0] + 27 * half;
            offset = pair_sel ? PAIR_ONE_QUARTERS : OFFSET_QUARTERS;
            cmp <= 50 * offset - (code[5] ? correction : -correction) > 0;
        end

        // Outputs stay unknown until the first rising edge, because the reset acts
        // on the clock. From there on every bit is checked at each change and every
        // 50 ns, and the time it was first seen unknown is kept.
        logic [12:0] outputs;
        logic [WATCHED - 1:0] unknown;
        int first_unknown [WATCHED];

        assign outputs = {connect, ena_sel, pair_sel, fd_sel, strobe, done, half, code};

        always_comb begin
            for (int index = 0; index < 13; index++)
                unknown[index] = outputs[index] !== 1'b0 && outputs[index] !== 1'b1;
            unknown[13] = $isunknown(dut.released);
            unknown[14] = $isunknown(dut.cycle);
            unknown[15] = $isunknown(dut.searching);
            unknown[16] = $isunknown(dut.paused);
            unknown[17] = $isunknown(dut.powered);
            unknown[18] = $isunknown(dut.hold);
            unknown[19] = $isunknown(dut.trial);
            unknown[20] = $isunknown(dut.both);
            unknown[21] = $isunknown(dut.valid);
            unknown[22] = $isunknown(dut.kept_fd);
            unknown[23] = $isunknown(dut.kept[0]);
            unknown[24] = $isunknown(dut.kept[1]);
            unknown[25] = $isunknown(dut.request_seen);
            unknown[26] = $isunknown({dut.reset_sync, dut.request_sync, dut.idle_sync, dut.trim_sync,
                                      dut.fd_sync, dut.pair_sync, dut.ena_sync});
        end

        task automatic look();
            for (int index = 0; index < WATCHED; index++)
                if (unknown[index] && first_unknown[index] == 0)
                    first_unknown[index] = $time;
        endtask

        always @(unknown)
            if ($time > FIRST_EDGE)
                look();

        initial begin
            #(FIRST_EDGE + 1);
            while ($time < FINISH - 1) begin
                look();
                #50;
            end
        end

        initial begin
            #(FINISH - 1);
            for (int index = 0; index < WATCHED; index++)
                if (first_unknown[index] != 0) begin
                    reset_unknowns++;
                    $display({"FAIL released at %0d ns with fd %b, pair %b, ena %b and trim_load %b: ",
                              "%s unknown from %0d ns"}, RELEASE, FD, PAIR, ENA, TRIM, watched_name(index),
                             first_unknown[index]);
                end
        end
    end

    initial begin
        #(FINISH);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
