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
    logic       fd = 1'b0;
    logic [5:0] code;
    logic       half;
    logic       strobe;
    logic       done;
    logic       fd_sel;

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
    logic [9:0] high_half [CYCLES];
    logic [9:0] low_half [CYCLES];
    int cycle = 0;

    function automatic logic [9:0] pins();
        return {fd_sel, strobe, done, half, code};
    endfunction

    function automatic string show(input logic [9:0] value);
        return $sformatf("code %b half %b done %b strobe %b fd_sel %b", value[5:0], value[6], value[7],
                         value[8], value[9]);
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
    // start, with the pins at held before it (no search when start is 0). The search
    // drives fd_sel to mode. A search that changed the mode (waited) has one cycle
    // before its sign compare with the code at 0, done low and no strobe. Cycles are
    // printed counted from origin.
    function automatic string compare(input int origin, input string from, input int first,
                                      input int last, input int start, input logic [9:0] held,
                                      input logic [5:0] result, input logic mode = 1'b0,
                                      input bit waited = 0);
        logic [9:0] high;
        logic [9:0] low;
        for (int number = first; number <= last; number++) begin
            if (start == 0 || number < start - waited) begin
                high = held;
                low = held;
            end else if (number < start) begin
                high = {mode, 9'b0};
                low = high;
            end else if (number < start + 6) begin
                high = {mode, 3'b000, trial_code(result, number - start)};
                low = {mode, 3'b100, trial_code(result, number - start)};
            end else begin
                high = {mode, 3'b011, result};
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

    // power-up search: sign in cycle 5, done in cycle 11, then nothing until last;
    // fd_sel takes the mode in cycle 3, on the first edge after the internal reset
    function automatic string power_up_search(input int origin, input int last, input logic mode = 1'b0);
        string problem;
        problem = compare(origin, "after reset", origin + 1, origin + 2, 0, 10'b0, 6'b0);
        if (problem == "")
            problem = compare(origin, "after reset", origin + 3, last, origin + 5, {mode, 9'b0}, final_code(),
                              mode);
        return problem;
    endfunction

    // A request may wait up to three cycles in the synchroniser and edge detector,
    // and one more when it changes the mode.
    function automatic string requested_search(input int raised, input int last, input logic [9:0] held,
                                               input bit optional, input logic mode = 1'b0);
        int start;
        bit waited;
        waited = mode !== held[9];
        start = first_strobe(raised + 1 + waited, raised + 3 + waited);
        if (start == 0 && !optional)
            return {"no search within ", waited ? "four" : "three", " cycles of cal_req"};
        return compare(raised, "after cal_req", raised + 1, last, start, held, final_code(), mode, waited);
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
        if (pins() !== 10'b0)
            problem = $sformatf("after a rising edge in reset: %s", show(pins()));
        into_cycle(phase);
        rst_n = 1'b1;
        origin = cycle;
    endtask

    task automatic request(input int delay, input int width, output int raised, output logic [9:0] held);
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
        if (pins() !== 10'b0)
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
        logic [9:0] held;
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
        logic [9:0] held;
        string problem;
        begin_case(quarters);
        request(delay, width, raised, held);
        through_cycle(raised + 15);
        problem = requested_search(raised, raised + 15, held, optional);
        finish_case(name, problem);
    endtask

    task automatic request_held(input int quarters);
        int raised;
        logic [9:0] held;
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
        logic [9:0] held;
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
        logic [9:0] held;
        logic [9:0] first_trim;
        logic [9:0] second_trim;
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
        first_trim = {4'b0010, 6'b010110};
        second_trim = {4'b0011, 6'b100011};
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
        logic [9:0] trimmed;
        begin_case(29);
        trimmed = {4'b0011, 6'b000111};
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
        logic [9:0] held;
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
            if (pins() !== 10'b0)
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
        problem = compare(first, "in reset", first, origin, 0, 10'b0, 6'b0);
        if (problem == "")
            problem = power_up_search(origin, origin + 17);
        finish_case("long reset, clock running, pins moving", problem);
    endtask

    // output mode
    task automatic enter_mode(input logic mode, output string problem);
        int raised;
        logic [9:0] held;
        problem = "";
        fd = mode;
        if (fd_sel === mode)
            return;
        request(300, 2 * PERIOD, raised, held);
        through_cycle(raised + 16);
        if (fd_sel !== mode || done !== 1'b1)
            problem = $sformatf("fd_sel %b done %b after the cal_req that sets the mode", fd_sel, done);
    endtask

    // cal_req raised at least two cycles from now: the search that it starts must
    // take fd as it is then
    task automatic request_in_mode(input logic mode, inout string problem);
        int raised;
        logic [9:0] held;
        if (problem != "")
            return;
        fd = mode;
        into_cycle(10);
        request(300, 2 * PERIOD, raised, held);
        through_cycle(raised + 16);
        problem = requested_search(raised, raised + 16, held, 0, mode);
        if (problem != "")
            problem = {"at the following cal_req: ", problem};
    endtask

    // fd away from the mode for width cycles while idle; a cal_req then keeps the mode
    task automatic fd_pulse_idle(input string name, input logic mode, input int width, input int quarters);
        int changed;
        logic [9:0] held;
        string problem;
        begin_case(quarters);
        enter_mode(mode, problem);
        if (problem == "") begin
            into_cycle(300);
            changed = cycle;
            held = high_half[changed];
            fd = !mode;
            at_cycle(changed + width, 300);
            fd = mode;
            through_cycle(changed + width + 12);
            if (held[7] !== 1'b1)
                problem = "not calibrated before the fd pulse";
            else
                problem = compare(changed, "after fd", changed + 1, changed + width + 12, 0, held, 6'b0);
        end
        request_in_mode(mode, problem);
        finish_case(name, problem);
    endtask

    // fd set lead cycles ahead of cal_req (with it when lead is 0); the pins must hold
    // until the request changes the mode
    task automatic mode_change(input string name, input logic mode, input int lead, input int quarters);
        int changed;
        int raised;
        logic [9:0] held;
        string problem;
        begin_case(quarters);
        enter_mode(!mode, problem);
        if (problem == "") begin
            into_cycle(300);
            changed = cycle;
            held = high_half[changed];
            fd = mode;
            if (lead > 0) begin
                at_cycle(changed + lead - 1, 10);
                request(300, 2 * PERIOD, raised, held);
            end else begin
                raised = changed;
                cal_req = 1'b1;
                #(2 * PERIOD);
                cal_req = 1'b0;
            end
            through_cycle(raised + 16);
            problem = compare(changed, "after fd", changed + 1, raised, 0, held, 6'b0);
            if (problem == "")
                problem = requested_search(raised, raised + 16, held, 0, mode);
        end
        finish_case(name, problem);
    endtask

    // Five requests, fd kept, changed, kept, changed back and kept: a search that
    // changes the mode must start one cycle later than one that keeps it, and every
    // search that keeps it at the same time in either mode.
    task automatic mode_round_trip(input logic mode, input int quarters);
        logic modes [5];
        int lags [5];
        int raised;
        logic [9:0] held;
        string problem;
        begin_case(quarters);
        enter_mode(mode, problem);
        modes = '{mode, !mode, !mode, mode, mode};
        for (int index = 0; index < 5 && problem == ""; index++) begin
            fd = modes[index];
            at_cycle(cycle + 3, 10);
            request(300, 2 * PERIOD, raised, held);
            through_cycle(raised + 16);
            problem = requested_search(raised, raised + 16, held, 0, modes[index]);
            lags[index] = first_strobe(raised + 1, raised + 4) - raised;
        end
        if (problem == "" && (lags[1] != lags[0] + 1 || lags[2] != lags[0] || lags[3] != lags[0] + 1 ||
                              lags[4] != lags[0]))
            problem = $sformatf("sign compares %0d, %0d, %0d, %0d and %0d cycles after cal_req", lags[0],
                                lags[1], lags[2], lags[3], lags[4]);
        finish_case($sformatf("cal_req timing over a mode round trip from fd_sel %b", mode), problem);
    endtask

    task automatic requested_unchanged(input logic mode, input int quarters);
        int raised;
        logic [9:0] held;
        string problem;
        begin_case(quarters);
        enter_mode(mode, problem);
        if (problem == "") begin
            at_cycle(cycle + 2, 10);
            request(300, 2 * PERIOD, raised, held);
            through_cycle(raised + 15);
            problem = requested_search(raised, raised + 15, held, 0, mode);
        end
        finish_case($sformatf("cal_req with fd_sel %b kept, %s", mode, quarters_text(quarters)), problem);
    endtask

    task automatic power_up_fd_high(input int quarters, input int phase);
        int origin;
        string problem;
        begin_case(quarters);
        fd = 1'b1;
        pulse_reset(phase, origin, problem);
        through_cycle(origin + 17);
        if (problem == "")
            problem = power_up_search(origin, origin + 17, 1'b1);
        finish_case({"fd high at reset release, ", quarters_text(quarters)}, problem);
    endtask

    // fd moved 300 ns into cycle change_cycle after the reset release, and back a cycle
    // later when pulsed; with a cal_req raised with it when asked. The power-up
    // search must keep the mode of the release, and only a later cal_req takes fd.
    task automatic fd_after_reset(input string name, input logic mode, input int change_cycle,
                                  input bit pulsed, input bit with_request, input int quarters);
        int origin;
        int last;
        string problem;
        begin_case(quarters);
        fd = mode;
        pulse_reset(750, origin, problem);
        at_cycle(origin + change_cycle, 300);
        fd = !mode;
        if (with_request)
            cal_req = 1'b1;
        if (pulsed) begin
            at_cycle(origin + change_cycle + 1, 300);
            fd = mode;
        end
        if (with_request) begin
            at_cycle(origin + change_cycle + 2, 300);
            cal_req = 1'b0;
        end
        last = cycle + 10 > origin + 21 ? cycle + 10 : origin + 21;
        through_cycle(last);
        if (problem == "")
            problem = power_up_search(origin, last, mode);
        request_in_mode(fd, problem);
        finish_case(name, problem);
    endtask

    // fd moved 300 ns into cycle change_cycle after a cal_req that keeps the mode,
    // with a second cal_req raised with it when asked
    task automatic fd_in_requested(input string name, input int change_cycle, input bit with_request,
                                   input int quarters);
        int raised;
        logic [9:0] held;
        string problem;
        begin_case(quarters);
        fd = fd_sel;
        into_cycle(10);
        request(300, 2 * PERIOD, raised, held);
        at_cycle(raised + change_cycle, 300);
        fd = !held[9];
        if (with_request) begin
            cal_req = 1'b1;
            #(2 * PERIOD);
            cal_req = 1'b0;
        end
        through_cycle(raised + 18);
        problem = requested_search(raised, raised + 18, held, 0, held[9]);
        request_in_mode(fd, problem);
        finish_case(name, problem);
    endtask

    // fd moved 300 ns into cycle change_cycle after cal_req rose, while the request is
    // still in its synchroniser. The search may take either mode, but fd_sel and the
    // wait cycle must agree.
    task automatic fd_near_request(input int change_cycle, input int quarters);
        int raised;
        logic [9:0] held;
        string problem;
        begin_case(quarters);
        fd = fd_sel;
        into_cycle(10);
        into_cycle(300);
        raised = cycle;
        held = high_half[raised];
        cal_req = 1'b1;
        for (int number = raised + 1; number <= raised + 2; number++) begin
            at_cycle(number, 300);
            if (number == raised + change_cycle)
                fd = !held[9];
        end
        cal_req = 1'b0;
        through_cycle(raised + 16);
        problem = requested_search(raised, raised + 16, held, 0, held[9]);
        if (problem != "" && requested_search(raised, raised + 16, held, 0, !held[9]) == "")
            problem = "";
        if (problem != "")
            problem = {"in neither mode: ", problem};
        request_in_mode(fd, problem);
        finish_case($sformatf("fd moved in cycle %0d after a cal_req", change_cycle), problem);
    endtask

    // a cal_req raised in the wait cycle of a mode change, with fd moved back
    task automatic request_in_mode_wait(input logic mode, input int quarters);
        int changed;
        int raised;
        int waiting;
        logic [9:0] held;
        string problem;
        begin_case(quarters);
        enter_mode(!mode, problem);
        if (problem == "") begin
            into_cycle(300);
            changed = cycle;
            fd = mode;
            at_cycle(changed + 2, 300);
            raised = cycle;
            held = high_half[raised];
            cal_req = 1'b1;
            waiting = 0;
            for (int number = raised + 1; number <= raised + 4 && waiting == 0; number++) begin
                at_cycle(number, 300);
                if (number == raised + 2)
                    cal_req = 1'b0;
                if (high_half[number][9] === mode)
                    waiting = number;
            end
            cal_req = 1'b0;
            if (waiting == 0) begin
                problem = "fd_sel did not move within four cycles of cal_req";
            end else begin
                fd = !mode;
                cal_req = 1'b1;
                #(2 * PERIOD);
                cal_req = 1'b0;
            end
            through_cycle(raised + 20);
            if (problem == "")
                problem = requested_search(raised, raised + 20, held, 0, mode);
        end
        request_in_mode(!mode, problem);
        finish_case($sformatf("cal_req in the wait of a mode change to fd_sel %b, fd moved back", mode),
                    problem);
    endtask

    // fd toggled in a reset of 12 cycles and left at released, with fd_sel high before it
    task automatic fd_in_reset(input logic released, input int quarters);
        int first;
        int origin;
        string problem;
        begin_case(quarters);
        enter_mode(1'b1, problem);
        into_cycle(600);
        rst_n = 1'b0;
        first = cycle + 1;
        for (int number = 1; number <= 9; number++) begin
            at_cycle(first + number, 300);
            fd = number % 2;
        end
        at_cycle(first + 10, 300);
        fd = released;
        at_cycle(first + 11, 750);
        rst_n = 1'b1;
        origin = cycle;
        through_cycle(origin + 17);
        if (problem == "")
            problem = compare(first, "in reset", first, origin, 0, 10'b0, 6'b0);
        if (problem == "")
            problem = power_up_search(origin, origin + 17, released);
        finish_case($sformatf("fd toggled in reset, %s at release", released ? "high" : "low"), problem);
    endtask

    // fd moved while trim_load is high, with a cal_req then too, and moved again
    // after; fd_sel must keep the mode until a cal_req after trim_load falls
    task automatic fd_in_trim(input int quarters);
        int raised;
        logic mode;
        logic [9:0] trimmed;
        string problem;
        begin_case(quarters);
        problem = "";
        mode = fd_sel;
        fd = mode;
        into_cycle(10);
        into_cycle(300);
        raised = cycle;
        trimmed = {mode, 3'b011, 6'b110101};
        {trim_half, trim_code} = trimmed[6:0];
        trim_load = 1'b1;
        at_cycle(raised + 3, 300);
        fd = !mode;
        at_cycle(raised + 5, 300);
        cal_req = 1'b1;
        at_cycle(raised + 7, 300);
        cal_req = 1'b0;
        fd = mode;
        at_cycle(raised + 8, 300);
        fd = !mode;
        at_cycle(raised + 10, 300);
        trim_load = 1'b0;
        at_cycle(raised + 12, 300);
        fd = mode;
        at_cycle(raised + 13, 300);
        fd = !mode;
        through_cycle(raised + 24);
        problem = compare(raised, "after trim_load", raised + 3, raised + 24, 0, trimmed, 6'b0);
        trim_code = 6'b0;
        trim_half = 1'b0;
        request_in_mode(!mode, problem);
        finish_case($sformatf("fd moved with trim_load high and after, fd_sel %b", mode), problem);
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

        // output mode
        fd_pulse_idle("fd pulsed for 1 cycle while calibrated, fd_sel 0", 1'b0, 1, 19);
        fd_pulse_idle("fd pulsed for 6 cycles while calibrated, fd_sel 0", 1'b0, 6, -19);

        for (int change_cycle = 1; change_cycle <= 4; change_cycle++)
            fd_after_reset($sformatf("fd raised in wait cycle %0d", change_cycle), 1'b0, change_cycle, 0, 0,
                           9 * change_cycle - 23);
        fd_after_reset("fd pulsed in wait cycle 2", 1'b0, 2, 1, 0, 12);
        fd_after_reset("fd raised with cal_req in wait cycle 3", 1'b0, 3, 0, 1, -6);
        for (int change_cycle = 5; change_cycle <= 10; change_cycle++)
            fd_after_reset($sformatf("fd raised in search cycle %0d", change_cycle), 1'b0, change_cycle, 0, 0,
                           29 - 5 * change_cycle);
        fd_after_reset("fd pulsed in search cycle 7", 1'b0, 7, 1, 0, -22);
        fd_after_reset("fd raised with cal_req in search cycle 6", 1'b0, 6, 0, 1, 25);

        for (int quarters = -34; quarters <= 34; quarters += 4)
            power_up_fd_high(quarters, 250 * (1 + (quarters + 36) % 3));
        fd_after_reset("fd lowered in wait cycle 1 from high", 1'b1, 1, 0, 0, -3);
        fd_after_reset("fd lowered in search cycle 8 from high", 1'b1, 8, 0, 0, 3);
        fd_after_reset("fd lowered with cal_req in search cycle 9 from high", 1'b1, 9, 0, 1, 30);

        fd_near_request(1, -25);
        fd_near_request(2, 24);
        for (int change_cycle = 3; change_cycle <= 8; change_cycle++)
            fd_in_requested($sformatf("fd moved in cycle %0d after a cal_req", change_cycle), change_cycle, 0,
                            6 * change_cycle - 31);
        fd_in_requested("fd moved with a second cal_req in cycle 4 after a cal_req", 4, 1, 17);
        fd_in_requested("fd moved with a second cal_req in cycle 7 after a cal_req", 7, 1, -17);

        fd_pulse_idle("fd pulsed for 1 cycle while calibrated, fd_sel 1", 1'b1, 1, 27);
        fd_pulse_idle("fd pulsed for 6 cycles while calibrated, fd_sel 1", 1'b1, 6, -27);

        for (int index = 0; index < 12; index++) begin
            logic mode;
            int quarters;
            mode = (index + 1) % 2;
            quarters = 6 * index - 33;
            mode_change($sformatf("mode change to fd_sel %b, %s", mode, quarters_text(quarters)), mode, 3,
                        quarters);
        end
        mode_change("mode change to fd_sel 1 after 12 idle cycles", 1'b1, 12, 21);
        mode_change("mode change to fd_sel 0 after 12 idle cycles", 1'b0, 12, -21);
        mode_change("mode change to fd_sel 1 with fd and cal_req together", 1'b1, 0, -10);
        mode_change("mode change to fd_sel 0 with fd and cal_req together", 1'b0, 0, 10);

        for (int quarters = -31; quarters <= 31; quarters += 10) begin
            requested_unchanged(1'b1, quarters);
            requested_unchanged(1'b0, -quarters);
        end
        mode_round_trip(1'b0, 13);
        mode_round_trip(1'b1, -13);

        request_in_mode_wait(1'b1, 8);
        request_in_mode_wait(1'b0, -8);

        fd_in_trim(-29);
        fd_in_trim(29);

        fd_in_reset(1'b0, 4);
        fd_in_reset(1'b1, -4);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
