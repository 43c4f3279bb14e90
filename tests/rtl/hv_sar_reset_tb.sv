`timescale 1ns/1ps

// Reset test of hv_sar from the start that d_cosim gives it
module hv_sar_reset_tb;

    localparam int COPIES = 6;
    localparam int PERIOD = 1000;
    localparam int FIRST_EDGE = PERIOD / 2;
    localparam int FINISH = 45 * PERIOD;

    logic clk = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    int reset_unknowns = 0;

    function automatic string output_name(input int index);
        string names [11] = '{"code[0]", "code[1]", "code[2]", "code[3]", "code[4]", "code[5]",
                              "half", "done", "strobe", "fd_sel", "pair_sel"};
        return names[index];
    endfunction

    // Each copy is released at its own time: after a single rising edge in reset,
    // in the clock-low half, in the clock-high half, and at the end of the 10 us
    // supply ramp of the startup bench. Copy 4 has fd tied high from the start and
    // copy 5 the pair pin, both released in the clock-high half.
    //
    // Copy 5 then moves to pair 0, which has no code yet, and takes a cal_req, so
    // that the valid flags, the kept codes and the request check reach the outputs.
    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        localparam int RELEASE = copy == 0 ? 1000 : copy == 1 ? 2250 : copy == 2 ? 3700 :
                                 copy == 3 ? 10000 : copy == 4 ? 4700 : 5700;
        localparam int OFFSET_QUARTERS = copy == 0 ? 13 : copy == 1 ? -27 : copy == 2 ? 34 :
                                         copy == 3 ? -2 : copy == 4 ? 21 : -15;
        localparam int PAIR_ONE_QUARTERS = copy == 5 ? 29 : -OFFSET_QUARTERS;
        localparam bit FD = copy == 4;
        localparam bit PAIR = copy == 5;

        // every input at its start value without an event, and rst_n with no falling edge
        logic       rst_n = 1'b0;
        logic       cal_req = 1'b0;
        logic       cmp = 1'b0;
        logic       trim_load = 1'b0;
        logic [5:0] trim_code = 6'b0;
        logic       trim_half = 1'b0;
        logic       fd = FD;
        logic       pair = PAIR;
        logic [5:0] code;
        logic       half;
        logic       strobe;
        logic       done;
        logic       fd_sel;
        logic       pair_sel;

        hv_sar dut (.clk(clk), .rst_n(rst_n), .cal_req(cal_req), .cmp(cmp), .trim_load(trim_load),
                    .trim_code(trim_code), .trim_half(trim_half), .fd(fd), .pair(pair), .code(code),
                    .half(half), .strobe(strobe), .done(done), .fd_sel(fd_sel), .pair_sel(pair_sel));

        initial #(RELEASE) rst_n = 1'b1;

        if (PAIR) begin : moves
            initial begin
                #(18 * PERIOD + 300) pair = 1'b0;
                #(5 * PERIOD) cal_req = 1'b1;
                #(2 * PERIOD) cal_req = 1'b0;
                #(16 * PERIOD) pair = 1'b1;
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
        logic [10:0] outputs;
        int first_unknown [11];

        assign outputs = {pair_sel, fd_sel, strobe, done, half, code};

        task automatic look();
            for (int index = 0; index < 11; index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && first_unknown[index] == 0)
                    first_unknown[index] = $time;
        endtask

        always @(outputs)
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
            for (int index = 0; index < 11; index++)
                if (first_unknown[index] != 0) begin
                    reset_unknowns++;
                    $display("FAIL released at %0d ns with fd %b and pair %b: %s unknown from %0d ns",
                             RELEASE, FD, PAIR, output_name(index), first_unknown[index]);
                end
        end
    end

    initial begin
        #(FINISH);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
