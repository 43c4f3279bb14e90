`timescale 1ns/1ps

// Self-checking testbench of hv_sar around a reference model of the search
module hv_sar_tb;

    // Every input starts at 0 without an event, as d_cosim starts them, so the
    // first case sees rst_n low with no falling edge and the clock running.
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_req = 1'b0;
    logic       cmp = 1'b0;
    logic       trim_load = 1'b0;
    logic [5:0] trim_code = 6'b0;
    logic       trim_half = 1'b0;
    logic [5:0] code;
    logic       half;
    logic       strobe;
    logic       done;

    hv_sar dut (.*);

    localparam int PERIOD = 1000;
    localparam int CYCLES = 16384;

    always #(PERIOD / 2) clk = ~clk;

    // comparator
    // The hidden offset is in quarter degrees and the DAC step is taken as 0.27 C.
    // Both are counted in units of 0.005 C, so a tie is exact and reads as not above.
    int offset_quarters = 0;

    // Icarus 13 reads $isunknown of a concatenation of automatic arguments as 1, so
    // the arguments are joined in a variable first.
    function automatic logic above(input logic [5:0] trial, input logic trial_half);
        logic [6:0] applied;
        int correction;
        applied = {trial, trial_half};
        if ($isunknown(applied))
            return 1'bx;
        correction = 54 * trial[4:0] + 27 * trial_half;
        if (!trial[5])
            correction = -correction;
        return 50 * offset_quarters - correction > 0;
    endfunction

    always @(posedge strobe)
        cmp <= above(code, half);

    // reference model
    // The search keeps the largest magnitude at which the output stays on the side
    // that the sign compare found, so a plain scan gives the final code.
    function automatic logic [5:0] final_code();
        logic sign;
        int   magnitude;
        sign = above(6'b0, 1'b0);
        magnitude = 0;
        for (int trial = 1; trial < 32; trial++)
            if (above({sign, trial[4:0]}, 1'b0) === sign)
                magnitude = trial;
        return {sign, magnitude[4:0]};
    endfunction

    // Code on the DAC in search step 0 (sign compare at code 0) to 5 (bit 0), MSB
    // first: the bits already decided, the bit on trial, and zeros below it.
    function automatic logic [5:0] trial_code(input logic [5:0] result, input int step);
        int bit_index;
        int decided;
        if (step == 0)
            return 6'b0;
        bit_index = 5 - step;
        decided = result[4:0] & ~((2 << bit_index) - 1);
        return {result[5], decided[4:0] | (5'b1 << bit_index)};
    endfunction

    // pin samples
    // Each half of every cycle is sampled, indexed by rising edges from time 0.
    logic [8:0] high_half [CYCLES];
    logic [8:0] low_half [CYCLES];
    int cycle = 0;

    function automatic logic [8:0] pins();
        return {strobe, done, half, code};
    endfunction

    function automatic string show(input logic [8:0] value);
        return $sformatf("code %b half %b done %b strobe %b", value[5:0], value[6], value[7], value[8]);
    endfunction

    always @(posedge clk) begin : sampler
        int now;
        cycle = cycle + 1;
        now = cycle;
        if (now >= CYCLES)
            $fatal(1, "bench ran past %0d cycles", CYCLES);
        #200 high_half[now] = pins();
        #500 low_half[now] = pins();
    end

    // The strobe may only be high in a clock-low half with done low. Checked 1 ns
    // after every change, so only zero-width races go unseen.
    int strobe_faults = 0;

    always @(strobe or clk or done)
        #1 if (cycle > 0 && strobe !== 1'b0 && !(strobe === 1'b1 && clk === 1'b0 && done === 1'b0))
            strobe_faults++;

    // timing
    task automatic into_cycle(input int delay);
        @(posedge clk);
        #(delay);
    endtask

    task automatic at_cycle(input int number, input int delay);
        if (cycle >= number)
            $fatal(1, "bench asked for cycle %0d at cycle %0d", number, cycle);
        do begin
            @(posedge clk);
            #1;
        end while (cycle < number);
        #(delay - 1);
    endtask

    task automatic through_cycle(input int number);
        while (cycle <= number)
            into_cycle(10);
    endtask

    // Compare cycles first to last with one search whose sign compare falls in cycle
    // start, with the pins at held before it (no search when start is 0). Cycles
    // are printed counted from origin.
    function automatic string compare(input int origin, input string from, input int first,
                                      input int last, input int start, input logic [8:0] held,
                                      input logic [5:0] result);
        logic [8:0] high;
        logic [8:0] low;
        for (int number = first; number <= last; number++) begin
            if (start == 0 || number < start) begin
                high = held;
                low = held;
            end else if (number < start + 6) begin
                high = {3'b000, trial_code(result, number - start)};
                low = {3'b100, trial_code(result, number - start)};
            end else begin
                high = {3'b011, result};
                low = high;
            end
            if (high_half[number] !== high)
                return $sformatf("cycle %0d %s, clock high: %s, expected %s", number - origin, from,
                                 show(high_half[number]), show(high));
            if (low_half[number] !== low)
                return $sformatf("cycle %0d %s, clock low: %s, expected %s", number - origin, from,
                                 show(low_half[number]), show(low));
        end
        return "";
    endfunction

    function automatic int first_strobe(input int first, input int last);
        for (int number = first; number <= last; number++)
            if (low_half[number][8] === 1'b1)
                return number;
        return 0;
    endfunction

    task automatic wait_for_search(input int raised, output int start);
        start = 0;
        for (int number = raised + 1; number <= raised + 3 && start == 0; number++) begin
            through_cycle(number);
            if (low_half[number][8] === 1'b1)
                start = number;
        end
    endtask

    // power-up search: sign in cycle 5, done in cycle 11, then nothing until last
    function automatic string power_up_search(input int origin, input int last);
        return compare(origin, "after reset", origin + 1, last, origin + 5, 9'b0, final_code());
    endfunction

    // A request may wait up to three cycles in the synchroniser and edge detector.
    function automatic string requested_search(input int raised, input int last, input logic [8:0] held,
                                               input bit optional);
        int start;
        start = first_strobe(raised + 1, raised + 3);
        if (start == 0 && !optional)
            return "no search within three cycles of cal_req";
        return compare(raised, "after cal_req", raised + 1, last, start, held, final_code());
    endfunction

    // cases
    int cases = 0;
    int failures = 0;

    function automatic string quarters_text(input int quarters);
        int size;
        size = quarters < 0 ? -quarters : quarters;
        return $sformatf("%s%0d.%02d C", quarters < 0 ? "-" : "+", size / 4, 25 * (size % 4));
    endfunction

    task automatic begin_case(input int quarters);
        offset_quarters = quarters;
        strobe_faults = 0;
    endtask

    task automatic finish_case(input string name, input string problem);
        if (problem == "" && strobe_faults != 0)
            problem = $sformatf("strobe high with the clock high or with done, %0d times", strobe_faults);
        cases++;
        if (problem != "") begin
            failures++;
            $display("FAIL %s: %s", name, problem);
        end
    endtask

    // rst_n low across two rising edges with the clock running, released phase ns
    // after the second; origin is the cycle of the release
    task automatic pulse_reset(input int phase, output int origin, output string problem);
        problem = "";
        into_cycle(600);
        rst_n = 1'b0;
        into_cycle(1);
        if (pins() !== 9'b0)
            problem = $sformatf("after a rising edge in reset: %s", show(pins()));
        into_cycle(phase);
        rst_n = 1'b1;
        origin = cycle;
    endtask

    task automatic request(input int delay, input int width, output int raised, output logic [8:0] held);
        into_cycle(delay);
        raised = cycle;
        held = high_half[raised];
        cal_req = 1'b1;
        #(width);
        cal_req = 1'b0;
    endtask

    task automatic cosim_start();
        int origin;
        string problem;
        begin_case(-13);
        problem = "";
        into_cycle(1);
        if (pins() !== 9'b0)
            problem = $sformatf("after the first rising edge in reset: %s", show(pins()));
        into_cycle(1);
        into_cycle(PERIOD / 2);
        rst_n = 1'b1;
        origin = cycle;
        through_cycle(origin + 17);
        if (problem == "")
            problem = power_up_search(origin, origin + 17);
        finish_case("d_cosim start, clock through reset", problem);
    endtask

    task automatic power_up(input int quarters, input int phase);
        int origin;
        string problem;
        begin_case(quarters);
        pulse_reset(phase, origin, problem);
        through_cycle(origin + 17);
        if (problem == "")
            problem = power_up_search(origin, origin + 17);
        finish_case({"power-up ", quarters_text(quarters)}, problem);
    endtask

    task automatic requested(input int quarters);
        int raised;
        logic [8:0] held;
        string problem;
        begin_case(quarters);
        request(300, 2 * PERIOD, raised, held);
        through_cycle(raised + 15);
        if (held[7] === 1'b1)
            problem = requested_search(raised, raised + 15, held, 0);
        else
            problem = "not calibrated before cal_req";
        finish_case({"cal_req ", quarters_text(quarters)}, problem);
    endtask

    task automatic request_width(input string name, input int delay, input int width, input bit optional,
                                 input int quarters);
        int raised;
        logic [8:0] held;
        string problem;
        begin_case(quarters);
        request(delay, width, raised, held);
        through_cycle(raised + 15);
        problem = requested_search(raised, raised + 15, held, optional);
        finish_case(name, problem);
    endtask

    task automatic request_held(input int quarters);
        int raised;
        logic [8:0] held;
        string problem;
        begin_case(quarters);
        request(300, 20 * PERIOD, raised, held);
        through_cycle(raised + 28);
        problem = requested_search(raised, raised + 28, held, 0);
        finish_case("cal_req held across done", problem);
    endtask

    // cal_req raised in a cycle of the power-up search or of its wait
    task automatic request_after_reset(input string name, input int raise_cycle, input int width,
                                       input int quarters);
        int origin;
        int last;
        string problem;
        begin_case(quarters);
        pulse_reset(750, origin, problem);
        at_cycle(origin + raise_cycle, 300);
        cal_req = 1'b1;
        #(width);
        cal_req = 1'b0;
        last = cycle + 10 > origin + 21 ? cycle + 10 : origin + 21;
        through_cycle(last);
        if (problem == "")
            problem = power_up_search(origin, last);
        finish_case(name, problem);
    endtask

    task automatic request_held_through_reset(input int quarters);
        int origin;
        string problem;
        begin_case(quarters);
        problem = "";
        into_cycle(600);
        rst_n = 1'b0;
        into_cycle(300);
        cal_req = 1'b1;
        into_cycle(250);
        rst_n = 1'b1;
        origin = cycle;
        at_cycle(origin + 16, 300);
        cal_req = 1'b0;
        through_cycle(origin + 26);
        if (problem == "")
            problem = power_up_search(origin, origin + 26);
        finish_case("cal_req held through reset and done", problem);
    endtask

    // a second cal_req raised in step of a search that cal_req started
    task automatic request_in_requested(input string name, input int step, input int width,
                                        input int quarters);
        int raised;
        int start;
        int last;
        logic [8:0] held;
        string problem;
        begin_case(quarters);
        request(300, 2 * PERIOD, raised, held);
        wait_for_search(raised, start);
        problem = "";
        if (start == 0) begin
            problem = "no search within three cycles of the first cal_req";
        end else begin
            at_cycle(start + step, 300);
            cal_req = 1'b1;
            #(width);
            cal_req = 1'b0;
            last = cycle + 10;
            through_cycle(last);
            problem = compare(raised, "after the first cal_req", raised + 1, last, start, held, final_code());
        end
        finish_case(name, problem);
    endtask

    // trim_load raised in cycle step of a search, with a new trim code while it is
    // high; after its release the trimmed code must stay until a cal_req
    task automatic trim_in_search(input string name, input bit by_request, input int quarters);
        int origin;
        int start;
        int raised;
        logic [8:0] held;
        logic [8:0] first_trim;
        logic [8:0] second_trim;
        string problem;
        begin_case(quarters);
        problem = "";
        if (by_request) begin
            request(300, 2 * PERIOD, origin, held);
            wait_for_search(origin, start);
            if (start == 0)
                problem = "no search within three cycles of cal_req";
        end else begin
            pulse_reset(500, origin, problem);
            start = origin + 5;
        end
        first_trim = {3'b010, 6'b010110};
        second_trim = {3'b011, 6'b100011};
        if (problem == "") begin
            at_cycle(start + 2, 300);
            raised = cycle;
            {trim_half, trim_code} = first_trim[6:0];
            trim_load = 1'b1;
            at_cycle(raised + 6, 300);
            {trim_half, trim_code} = second_trim[6:0];
            at_cycle(raised + 10, 300);
            trim_load = 1'b0;
            through_cycle(raised + 22);
            problem = compare(raised, "after trim_load", raised + 3, raised + 5, 0, first_trim, 6'b0);
            if (problem == "")
                problem = compare(raised, "after trim_load", raised + 9, raised + 22, 0, second_trim, 6'b0);
            for (int number = raised + 1; number <= raised + 8 && problem == ""; number++)
                if ($isunknown(high_half[number]) || $isunknown(low_half[number]))
                    problem = $sformatf("cycle %0d after trim_load: unknown pins", number - raised);
        end
        if (problem == "") begin
            offset_quarters = -quarters;
            request(300, 2 * PERIOD, raised, held);
            through_cycle(raised + 15);
            problem = requested_search(raised, raised + 15, second_trim, 0);
        end
        finish_case(name, problem);
    endtask

    task automatic trim_through_reset();
        int origin;
        string problem;
        logic [8:0] trimmed;
        begin_case(29);
        trimmed = {3'b011, 6'b000111};
        {trim_half, trim_code} = trimmed[6:0];
        trim_load = 1'b1;
        pulse_reset(750, origin, problem);
        through_cycle(origin + 16);
        if (problem == "")
            problem = compare(origin, "after reset", origin + 3, origin + 16, 0, trimmed, 6'b0);
        for (int number = origin + 1; number <= origin + 2 && problem == ""; number++)
            if (high_half[number][8] !== 1'b0 || low_half[number][8] !== 1'b0)
                problem = $sformatf("cycle %0d after reset: strobe %b %b", number - origin,
                                    high_half[number][8], low_half[number][8]);
        trim_load = 1'b0;
        trim_code = 6'b0;
        trim_half = 1'b0;
        at_cycle(origin + 18, 300);
        finish_case("trim_load held through reset", problem);
    endtask

    // rst_n asserted delay ns into cycle step of a search; after the release a new
    // power-up search must run from cycle 1 with a new offset
    task automatic reset_in_search(input string name, input bit by_request, input int step,
                                   input int delay, input int quarters);
        int origin;
        int start;
        logic [8:0] held;
        string problem;
        begin_case(quarters);
        problem = "";
        if (by_request) begin
            request(300, 2 * PERIOD, origin, held);
            wait_for_search(origin, start);
            if (start == 0)
                problem = "no search within three cycles of cal_req";
        end else begin
            pulse_reset(250, origin, problem);
            start = origin + 5;
        end
        if (problem == "") begin
            at_cycle(start + step, delay);
            rst_n = 1'b0;
            offset_quarters = -quarters;
            into_cycle(1);
            if (pins() !== 9'b0)
                problem = $sformatf("after a rising edge in reset: %s", show(pins()));
            into_cycle(750);
            rst_n = 1'b1;
            origin = cycle;
            through_cycle(origin + 17);
            if (problem == "")
                problem = power_up_search(origin, origin + 17);
        end
        finish_case(name, problem);
    endtask

    // rst_n low for 20 cycles, the clock running, with cal_req and trim_load pulsed
    task automatic long_reset();
        int first;
        int origin;
        string problem;
        begin_case(-30);
        problem = "";
        into_cycle(600);
        rst_n = 1'b0;
        first = cycle + 1;
        at_cycle(first + 4, 300);
        cal_req = 1'b1;
        at_cycle(first + 8, 300);
        cal_req = 1'b0;
        trim_code = 6'b111111;
        trim_load = 1'b1;
        at_cycle(first + 11, 300);
        trim_load = 1'b0;
        trim_code = 6'b0;
        at_cycle(first + 19, 750);
        rst_n = 1'b1;
        origin = cycle;
        through_cycle(origin + 17);
        problem = compare(first, "in reset", first, origin, 0, 9'b0, 6'b0);
        if (problem == "")
            problem = power_up_search(origin, origin + 17);
        finish_case("long reset, clock running, pins moving", problem);
    endtask

    initial begin
        cosim_start();

        // offset sweep from reset, released in the clock-high half, on the falling
        // edge as the whole-circuit benches do, and in the clock-low half
        for (int quarters = -34; quarters <= 34; quarters++)
            power_up(quarters, 250 * (1 + (quarters + 36) % 3));

        // the same sweep from cal_req after done, at its minimum width
        for (int quarters = -34; quarters <= 34; quarters++)
            requested(quarters);

        request_held(-21);

        // The specification sets a minimum width of two periods and nothing below it,
        // so a shorter request may start one whole search or none, and nothing else.
        request_width("cal_req of 0.3 period between edges", 600, 300, 1, 11);
        request_width("cal_req of 0.3 period across an edge", 850, 300, 1, -11);
        request_width("cal_req of 1 period", 300, PERIOD, 1, 26);
        request_width("cal_req of 1.5 periods", 300, 3 * PERIOD / 2, 1, -26);
        request_width("cal_req of 2 periods from the clock-low half", 800, 2 * PERIOD, 0, 5);

        for (int raise_cycle = 1; raise_cycle <= 4; raise_cycle++)
            request_after_reset($sformatf("cal_req in wait cycle %0d", raise_cycle), raise_cycle,
                                2 * PERIOD, 7 * raise_cycle - 20);
        request_after_reset("cal_req from wait cycle 2 held across done", 2, 15 * PERIOD, 18);
        request_held_through_reset(-9);

        for (int raise_cycle = 5; raise_cycle <= 10; raise_cycle++)
            request_after_reset($sformatf("cal_req in search cycle %0d", raise_cycle), raise_cycle,
                                2 * PERIOD, 31 - 5 * raise_cycle);
        request_after_reset("cal_req from search cycle 6 held across done", 6, 15 * PERIOD, 14);
        request_after_reset("cal_req from search cycle 10 held across done", 10, 15 * PERIOD, -14);
        request_in_requested("second cal_req in step 2 of a requested search", 2, 2 * PERIOD, 33);
        request_in_requested("second cal_req in step 5 of a requested search, held", 5, 15 * PERIOD, -33);

        trim_in_search("trim_load in the power-up search", 0, 23);
        trim_in_search("trim_load in a requested search", 1, -17);
        trim_through_reset();

        reset_in_search("rst_n in the power-up search, clock high", 0, 3, 300, 15);
        reset_in_search("rst_n in the power-up search, strobe high", 0, 1, 650, -15);
        reset_in_search("rst_n in a requested search", 1, 4, 300, 31);
        long_reset();

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
