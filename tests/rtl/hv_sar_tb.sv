`timescale 1ns/1ps

// Self-checking testbench of hv_sar around a reference model of the search
module hv_sar_tb;

    // Every input starts without an event, as d_cosim starts them, so the first case
    // sees rst_n low with no falling edge and the clock running. Every input but ena
    // starts at 0; ena starts high, as the whole-circuit benches tie it.
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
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

    localparam int PERIOD = 1000;
    localparam int CYCLES = 65536;

    // pins in reset: everything low but ena_sel
    localparam logic [12:0] RESET_PINS = 13'b0_1000_0000_0000;

    always #(PERIOD / 2) clk = ~clk;

    // comparator
    // Each pair has its own hidden offset in quarter degrees, and the DAC step is taken as 0.27 C.
    // Both are counted in units of 0.005 C, so a tie is exact and reads as not above.
    int offset_quarters [2];

    // Icarus 13 reads $isunknown of a concatenation of automatic arguments as 1, so
    // the arguments are joined in a variable first.
    function automatic logic above(input logic which, input logic [5:0] trial, input logic trial_half);
        logic [7:0] applied;
        int correction;
        applied = {which, trial, trial_half};
        if ($isunknown(applied))
            return 1'bx;
        correction = 54 * trial[4:0] + 27 * trial_half;
        if (!trial[5])
            correction = -correction;
        return 50 * offset_quarters[which] - correction > 0;
    endfunction

    always @(posedge strobe)
        cmp <= above(pair_sel, code, half);

    // reference model
    // The search keeps the largest magnitude at which the output stays on the side
    // that the sign compare found, so a plain scan gives the final code.
    function automatic logic [5:0] final_code(input logic which);
        logic sign;
        int   magnitude;
        sign = above(which, 6'b0, 1'b0);
        magnitude = 0;
        for (int trial = 1; trial < 32; trial++)
            if (above(which, {sign, trial[4:0]}, 1'b0) === sign)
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

    // search timing
    // Each trial that the design lists in LONG_TRIALS gets a cycle with no strobe
    // ahead of its own, so the cycle counts are taken from that parameter. Step 0 is
    // the sign compare and steps 1 to 5 the trials of 16 down to 1 steps.
    function automatic bit long_step(input int step);
        return step > 0 && step < 6 && dut.LONG_TRIALS[5 - step] === 1'b1;
    endfunction

    // cycle of a step's strobe, counted from the sign compare
    function automatic int step_cycle(input int step);
        int at;
        at = step;
        for (int earlier = 1; earlier <= step; earlier++)
            at += long_step(earlier);
        return at;
    endfunction

    // cycles of one pair's search, from its sign compare to the edge that ends it
    function automatic int span();
        return step_cycle(5) + 1;
    endfunction

    // a requested search, from pair 0's sign compare to done
    function automatic int both_span();
        return 2 * span() + 1;
    endfunction

    // the power-up search, from the release to done
    function automatic int up();
        return 5 + span();
    endfunction

    // pin samples
    // Each half of every cycle is sampled, indexed by rising edges from time 0, and
    // the pair and ena pins are kept as each edge found them.
    logic [12:0] high_half [CYCLES];
    logic [12:0] low_half [CYCLES];
    logic        pair_at_edge [CYCLES];
    logic        ena_at_edge [CYCLES];
    int cycle = 0;

    function automatic logic [12:0] pins();
        return {connect, ena_sel, pair_sel, fd_sel, strobe, done, half, code};
    endfunction

    function automatic string show(input logic [12:0] value);
        return $sformatf("code %b half %b done %b strobe %b fd_sel %b pair_sel %b ena_sel %b connect %b",
                         value[5:0], value[6], value[7], value[8], value[9], value[10], value[11], value[12]);
    endfunction

    // The pins of an awake sensor outside a wake: ena_sel high and the output switches
    // closed exactly while done is high.
    function automatic logic [12:0] awake(input logic [10:0] value);
        return {value[7], 1'b1, value};
    endfunction

    always @(posedge clk) begin : sampler
        int now;
        cycle = cycle + 1;
        now = cycle;
        if (now >= CYCLES)
            $fatal(1, "bench ran past %0d cycles", CYCLES);
        pair_at_edge[now] = pair;
        ena_at_edge[now] = ena;
        #200 high_half[now] = pins();
        #500 low_half[now] = pins();
    end

    // The pair synchroniser hands the sequencer at each edge the pin as the edge two
    // before found it.
    function automatic logic selected_at(input int number);
        return number > 2 ? pair_at_edge[number - 2] : 1'b0;
    endfunction

    // ena reaches the sequencer through the same synchroniser
    function automatic logic awake_at(input int number);
        return number > 2 ? ena_at_edge[number - 2] : 1'b1;
    endfunction

    // The strobe may only be high in a clock-low half with done low. Checked 1 ns
    // after every change, so only zero-width races go unseen.
    int strobe_faults = 0;

    always @(strobe or clk or done)
        #1 if (cycle > 0 && strobe !== 1'b0 && !(strobe === 1'b1 && clk === 1'b0 && done === 1'b0))
            strobe_faults++;

    // While ena_sel is low, done, the output switches and the strobe must be low, and
    // done may only be high with the switches closed. fd_sel must not move into a
    // sleep, because only an accepted request moves it and a request starts a search.
    int power_faults = 0;

    always @(done or connect or ena_sel or strobe)
        #1 if (cycle > 0 && ((ena_sel === 1'b0 && {done, connect, strobe} !== 3'b000) ||
                             (done === 1'b1 && connect !== 1'b1)))
            power_faults++;

    always @(fd_sel)
        #1 if (cycle > 0 && ena_sel !== 1'b1)
            power_faults++;

    // pair_sel and code moves
    // Every move of pair_sel is counted, and so is every one that code made at the
    // same instant, for the cases that need both on one edge.
    int pair_moves = 0;
    int joint_moves = 0;
    realtime code_moved = -1.0;

    always @(code)
        code_moved = $realtime;

    always @(pair_sel) begin : pair_move
        realtime moved;
        moved = $realtime;
        #1;
        pair_moves++;
        if (code_moved == moved)
            joint_moves++;
    end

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

    // expected pins
    // A case fills the pins it expects in each half cycle and then compares a span of
    // the samples with them. The codes come from the offsets in force when it checks.
    logic [12:0] want_high [CYCLES];
    logic [12:0] want_low [CYCLES];

    function automatic void want(input int first, input int last, input logic [12:0] value);
        for (int number = first; number <= last && number < CYCLES; number++) begin
            want_high[number] = value;
            want_low[number] = value;
        end
    endfunction

    // one pair's sign compare in cycle start and its five magnitude trials, each long
    // trial with its settling cycle ahead of its strobe
    function automatic void want_search(input int start, input logic which, input logic mode);
        logic [5:0] result;
        logic [5:0] trial;
        int at;
        result = final_code(which);
        for (int step = 0; step < 6; step++) begin
            trial = trial_code(result, step);
            at = start + step_cycle(step);
            if (long_step(step))
                want(at - 1, at - 1, awake({which, mode, 3'b000, trial}));
            want_high[at] = awake({which, mode, 3'b000, trial});
            want_low[at] = awake({which, mode, 3'b100, trial});
        end
    endfunction

    // A requested search has pair 0's sign compare in cycle start, one cycle with the
    // code at 0 and no strobe while pair_sel moves to pair 1, then pair 1's search. A
    // mode change adds a cycle like it ahead of start, still on pair 0. Returns the
    // cycle in which done is back.
    function automatic int want_requested(input int start, input logic mode, input bit waited);
        if (waited)
            want(start - 1, start - 1, awake({1'b0, mode, 9'b0}));
        want_search(start, 1'b0, mode);
        want(start + span(), start + span(), awake({1'b1, mode, 9'b0}));
        want_search(start + span() + 1, 1'b1, mode);
        return start + both_span();
    endfunction

    // While idle, each edge applies the pair that the pin selects: its code with the
    // half step and done when coded has its bit, else code 0 with done low.
    function automatic void want_idle(input int first, input int last, input logic mode,
                                      input logic [1:0] coded);
        logic which;
        for (int number = first; number <= last; number++) begin
            which = selected_at(number);
            if (coded[which])
                want(number, number, awake({which, mode, 3'b011, final_code(which)}));
            else
                want(number, number, awake({which, mode, 9'b0}));
        end
    endfunction

    // power state
    // A sensor that runs no search is asleep while the synchronised ena is low, then
    // waking for WAKE_WAIT cycles with the code applied and the switches closed, then
    // awake with done. codes holds the kept codes as {pair 1, pair 0}, and usable the
    // pairs whose code was found in the mode in force; the pin picks the pair.
    localparam int ASLEEP = 0;
    localparam int WAKING = 1;
    localparam int AWAKE = 2;

    function automatic int wake_wait();
        return dut.WAKE_WAIT;
    endfunction

    function automatic logic [12:0] rest_pins(input logic which, input logic mode, input logic [11:0] codes,
                                              input logic [1:0] usable, input int state);
        logic fits;
        logic [5:0] kept;
        fits = usable[which];
        kept = !fits ? 6'b0 : which ? codes[11:6] : codes[5:0];
        if (state == ASLEEP)
            return {2'b00, which, mode, 2'b00, fits, kept};
        if (state == WAKING)
            return {fits, 1'b1, which, mode, 2'b00, fits, kept};
        return {fits, 1'b1, which, mode, 1'b0, fits, fits, kept};
    endfunction

    // cycles first to last from the state in cycle first - 1, asleep or awake
    function automatic void want_rest(input int first, input int last, input logic mode,
                                      input logic [11:0] codes, input logic [1:0] usable, input int prior);
        bit asleep;
        int left;
        int state;
        asleep = prior == ASLEEP;
        left = 0;
        for (int number = first; number <= last; number++) begin
            if (!awake_at(number)) begin
                asleep = 1;
                left = 0;
            end else if (asleep) begin
                asleep = 0;
                left = wake_wait();
            end else if (left > 0) begin
                left--;
            end
            state = asleep ? ASLEEP : left > 0 ? WAKING : AWAKE;
            want(number, number, rest_pins(selected_at(number), mode, codes, usable, state));
        end
    endfunction

    function automatic logic [11:0] codes_now();
        return {final_code(1), final_code(0)};
    endfunction

    // the first edge from first on at which the sequencer sees ena low, or 0
    function automatic int sleep_edge(input int first, input int last);
        for (int number = first; number <= last; number++)
            if (!awake_at(number))
                return number;
        return 0;
    endfunction

    // the first sample off the expected pins, with cycles printed counted from origin
    function automatic string check(input int origin, input string from, input int first, input int last);
        for (int number = first; number <= last; number++) begin
            if (high_half[number] !== want_high[number])
                return $sformatf("cycle %0d %s, clock high: %s, expected %s", number - origin, from,
                                 show(high_half[number]), show(want_high[number]));
            if (low_half[number] !== want_low[number])
                return $sformatf("cycle %0d %s, clock low: %s, expected %s", number - origin, from,
                                 show(low_half[number]), show(want_low[number]));
        end
        return "";
    endfunction

    // Compare cycles first to last with one requested search whose pair 0 sign compare
    // falls in cycle start, with the pins at held before it (no search when start is
    // 0). The search drives fd_sel to mode, and waited adds the wait of a mode change.
    // After done, both pairs hold codes and the pin picks the one applied.
    function automatic string compare(input int origin, input string from, input int first,
                                      input int last, input int start, input logic [12:0] held,
                                      input logic mode = 1'b0, input bit waited = 0);
        want(first, last, held);
        if (start != 0)
            want_idle(want_requested(start, mode, waited), last, mode, 2'b11);
        return check(origin, from, first, last);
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

    // Power-up search: sign in cycle 5, done in cycle up(), then idle until last.
    // fd_sel and pair_sel are taken in cycle 3, on the first edge after the internal
    // reset, and only the pair taken then has a code after the search.
    function automatic void want_power_up(input int origin, input int last, input logic mode);
        logic which;
        which = selected_at(origin + 3);
        want(origin + 1, origin + 2, RESET_PINS);
        want(origin + 3, origin + 4, awake({which, mode, 9'b0}));
        want_search(origin + 5, which, mode);
        want_idle(origin + up(), last, mode, which ? 2'b10 : 2'b01);
    endfunction

    function automatic string power_up_search(input int origin, input int last, input logic mode = 1'b0);
        want_power_up(origin, last, mode);
        return check(origin, "after reset", origin + 1, last);
    endfunction

    // A request may wait up to three cycles in the synchroniser and edge detector,
    // and one more when it changes the mode.
    function automatic string requested_search(input int raised, input int last, input logic [12:0] held,
                                               input bit optional, input logic mode = 1'b0);
        int start;
        bit waited;
        waited = mode !== held[9];
        start = first_strobe(raised + 1 + waited, raised + 3 + waited);
        if (start == 0 && !optional)
            return {"no search within ", waited ? "four" : "three", " cycles of cal_req"};
        return compare(raised, "after cal_req", raised + 1, last, start, held, mode, waited);
    endfunction

    // cases
    int cases = 0;
    int failures = 0;

    function automatic string quarters_text(input int quarters);
        int size;
        size = quarters < 0 ? -quarters : quarters;
        return $sformatf("%s%0d.%02d C", quarters < 0 ? "-" : "+", size / 4, 25 * (size % 4));
    endfunction

    // Pair 1's offset is a fixed shuffle of pair 0's, so that a sweep of one pair's
    // offsets sweeps the other's too.
    function automatic int partner(input int quarters);
        return ((quarters + 34) % 69 + 69) % 69 * 29 % 69 - 34;
    endfunction

    task automatic set_offsets(input int first, input int second);
        offset_quarters[0] = first;
        offset_quarters[1] = second;
    endtask

    task automatic begin_pairs(input int first, input int second);
        set_offsets(first, second);
        strobe_faults = 0;
        power_faults = 0;
        pair_moves = 0;
        joint_moves = 0;
    endtask

    task automatic begin_case(input int quarters);
        begin_pairs(quarters, partner(quarters));
    endtask

    task automatic finish_case(input string name, input string problem);
        if (problem == "" && strobe_faults != 0)
            problem = $sformatf("strobe high with the clock high or with done, %0d times", strobe_faults);
        if (problem == "" && power_faults != 0)
            problem = $sformatf("done, connect, strobe or fd_sel wrong against ena_sel, %0d times",
                                power_faults);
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
        if (pins() !== RESET_PINS)
            problem = $sformatf("after a rising edge in reset: %s", show(pins()));
        into_cycle(phase);
        rst_n = 1'b1;
        origin = cycle;
    endtask

    task automatic request(input int delay, input int width, output int raised, output logic [12:0] held);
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
        if (pins() !== RESET_PINS)
            problem = $sformatf("after the first rising edge in reset: %s", show(pins()));
        into_cycle(1);
        into_cycle(PERIOD / 2);
        rst_n = 1'b1;
        origin = cycle;
        through_cycle(origin + up() + 6);
        if (problem == "")
            problem = power_up_search(origin, origin + up() + 6);
        finish_case("d_cosim start, clock through reset", problem);
    endtask

    task automatic power_up(input int quarters, input int phase);
        int origin;
        string problem;
        begin_case(quarters);
        pulse_reset(phase, origin, problem);
        through_cycle(origin + up() + 6);
        if (problem == "")
            problem = power_up_search(origin, origin + up() + 6);
        finish_case({"power-up ", quarters_text(quarters)}, problem);
    endtask

    task automatic requested(input int quarters);
        int raised;
        logic [12:0] held;
        string problem;
        begin_case(quarters);
        request(300, 2 * PERIOD, raised, held);
        through_cycle(raised + both_span() + 9);
        if (held[7] === 1'b1)
            problem = requested_search(raised, raised + both_span() + 9, held, 0);
        else
            problem = "not calibrated before cal_req";
        finish_case({"cal_req ", quarters_text(quarters)}, problem);
    endtask

    task automatic request_width(input string name, input int delay, input int width, input bit optional,
                                 input int quarters);
        int raised;
        logic [12:0] held;
        string problem;
        begin_case(quarters);
        request(delay, width, raised, held);
        through_cycle(raised + both_span() + 9);
        problem = requested_search(raised, raised + both_span() + 9, held, optional);
        finish_case(name, problem);
    endtask

    task automatic request_held(input int quarters);
        int raised;
        logic [12:0] held;
        string problem;
        begin_case(quarters);
        request(300, 20 * PERIOD, raised, held);
        through_cycle(raised + both_span() + 22);
        problem = requested_search(raised, raised + both_span() + 22, held, 0);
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
        last = cycle + 10 > origin + up() + 10 ? cycle + 10 : origin + up() + 10;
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
        at_cycle(origin + up() + 5, 300);
        cal_req = 1'b0;
        through_cycle(origin + up() + 15);
        if (problem == "")
            problem = power_up_search(origin, origin + up() + 15);
        finish_case("cal_req held through reset and done", problem);
    endtask

    // a second cal_req raised in step of a search that cal_req started
    task automatic request_in_requested(input string name, input int step, input int width,
                                        input int quarters);
        int raised;
        int start;
        int last;
        logic [12:0] held;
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
            last = cycle + 10 > start + both_span() + 6 ? cycle + 10 : start + both_span() + 6;
            through_cycle(last);
            problem = compare(raised, "after the first cal_req", raised + 1, last, start, held);
        end
        finish_case(name, problem);
    endtask

    // trim_load raised in cycle step of a search, with a new trim code while it is
    // high; after its release the trimmed code must stay until a cal_req
    task automatic trim_in_search(input string name, input bit by_request, input int quarters);
        int origin;
        int start;
        int raised;
        logic [12:0] held;
        logic [12:0] first_trim;
        logic [12:0] second_trim;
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
        first_trim = awake({5'b00010, 6'b010110});
        second_trim = awake({5'b00011, 6'b100011});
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
            problem = compare(raised, "after trim_load", raised + 3, raised + 5, 0, first_trim);
            if (problem == "")
                problem = compare(raised, "after trim_load", raised + 9, raised + 22, 0, second_trim);
            for (int number = raised + 1; number <= raised + 8 && problem == ""; number++)
                if ($isunknown(high_half[number]) || $isunknown(low_half[number]))
                    problem = $sformatf("cycle %0d after trim_load: unknown pins", number - raised);
        end
        if (problem == "") begin
            set_offsets(-quarters, partner(-quarters));
            request(300, 2 * PERIOD, raised, held);
            through_cycle(raised + both_span() + 9);
            problem = requested_search(raised, raised + both_span() + 9, second_trim, 0);
        end
        finish_case(name, problem);
    endtask

    task automatic trim_through_reset();
        int origin;
        string problem;
        logic [12:0] trimmed;
        begin_case(29);
        trimmed = awake({5'b00011, 6'b000111});
        {trim_half, trim_code} = trimmed[6:0];
        trim_load = 1'b1;
        pulse_reset(750, origin, problem);
        through_cycle(origin + 16);
        if (problem == "")
            problem = compare(origin, "after reset", origin + 3, origin + 16, 0, trimmed);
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
        logic [12:0] held;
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
            set_offsets(-quarters, partner(-quarters));
            into_cycle(1);
            if (pins() !== RESET_PINS)
                problem = $sformatf("after a rising edge in reset: %s", show(pins()));
            into_cycle(750);
            rst_n = 1'b1;
            origin = cycle;
            through_cycle(origin + up() + 6);
            if (problem == "")
                problem = power_up_search(origin, origin + up() + 6);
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
        through_cycle(origin + up() + 6);
        problem = compare(first, "in reset", first, origin, 0, RESET_PINS);
        if (problem == "")
            problem = power_up_search(origin, origin + up() + 6);
        finish_case("long reset, clock running, pins moving", problem);
    endtask

    // output mode
    task automatic enter_mode(input logic mode, output string problem);
        int raised;
        logic [12:0] held;
        problem = "";
        fd = mode;
        if (fd_sel === mode)
            return;
        request(300, 2 * PERIOD, raised, held);
        through_cycle(raised + both_span() + 10);
        if (fd_sel !== mode || done !== 1'b1)
            problem = $sformatf("fd_sel %b done %b after the cal_req that sets the mode", fd_sel, done);
    endtask

    // cal_req raised at least two cycles from now: the search that it starts must
    // take fd as it is then
    task automatic request_in_mode(input logic mode, inout string problem);
        int raised;
        logic [12:0] held;
        if (problem != "")
            return;
        fd = mode;
        into_cycle(10);
        request(300, 2 * PERIOD, raised, held);
        through_cycle(raised + both_span() + 10);
        problem = requested_search(raised, raised + both_span() + 10, held, 0, mode);
        if (problem != "")
            problem = {"at the following cal_req: ", problem};
    endtask

    // fd away from the mode for width cycles while idle; a cal_req then keeps the mode
    task automatic fd_pulse_idle(input string name, input logic mode, input int width, input int quarters);
        int changed;
        logic [12:0] held;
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
                problem = compare(changed, "after fd", changed + 1, changed + width + 12, 0, held);
        end
        request_in_mode(mode, problem);
        finish_case(name, problem);
    endtask

    // fd set lead cycles ahead of cal_req (with it when lead is 0); the pins must hold
    // until the request changes the mode
    task automatic mode_change(input string name, input logic mode, input int lead, input int quarters);
        int changed;
        int raised;
        logic [12:0] held;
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
            through_cycle(raised + both_span() + 10);
            problem = compare(changed, "after fd", changed + 1, raised, 0, held);
            if (problem == "")
                problem = requested_search(raised, raised + both_span() + 10, held, 0, mode);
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
        logic [12:0] held;
        string problem;
        begin_case(quarters);
        enter_mode(mode, problem);
        modes = '{mode, !mode, !mode, mode, mode};
        for (int index = 0; index < 5 && problem == ""; index++) begin
            fd = modes[index];
            at_cycle(cycle + 3, 10);
            request(300, 2 * PERIOD, raised, held);
            through_cycle(raised + both_span() + 10);
            problem = requested_search(raised, raised + both_span() + 10, held, 0, modes[index]);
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
        logic [12:0] held;
        string problem;
        begin_case(quarters);
        enter_mode(mode, problem);
        if (problem == "") begin
            at_cycle(cycle + 2, 10);
            request(300, 2 * PERIOD, raised, held);
            through_cycle(raised + both_span() + 9);
            problem = requested_search(raised, raised + both_span() + 9, held, 0, mode);
        end
        finish_case($sformatf("cal_req with fd_sel %b kept, %s", mode, quarters_text(quarters)), problem);
    endtask

    task automatic power_up_fd_high(input int quarters, input int phase);
        int origin;
        string problem;
        begin_case(quarters);
        fd = 1'b1;
        pulse_reset(phase, origin, problem);
        through_cycle(origin + up() + 6);
        if (problem == "")
            problem = power_up_search(origin, origin + up() + 6, 1'b1);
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
        last = cycle + 10 > origin + up() + 10 ? cycle + 10 : origin + up() + 10;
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
        logic [12:0] held;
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
        through_cycle(raised + both_span() + 12);
        problem = requested_search(raised, raised + both_span() + 12, held, 0, held[9]);
        request_in_mode(fd, problem);
        finish_case(name, problem);
    endtask

    // fd moved 300 ns into cycle change_cycle after cal_req rose, while the request is
    // still in its synchroniser. The search may take either mode, but fd_sel and the
    // wait cycle must agree.
    task automatic fd_near_request(input int change_cycle, input int quarters);
        int raised;
        logic [12:0] held;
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
        through_cycle(raised + both_span() + 10);
        problem = requested_search(raised, raised + both_span() + 10, held, 0, held[9]);
        if (problem != "" && requested_search(raised, raised + both_span() + 10, held, 0, !held[9]) == "")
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
        logic [12:0] held;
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
            through_cycle(raised + both_span() + 14);
            if (problem == "")
                problem = requested_search(raised, raised + both_span() + 14, held, 0, mode);
        end
        request_in_mode(!mode, problem);
        finish_case($sformatf("cal_req in the wait of a mode change to fd_sel %b, fd moved back", mode),
                    problem);
    endtask

    // fd, or pair when toggle_pair, toggled in a reset of 12 cycles and left at released;
    // for fd, with fd_sel high before it
    task automatic pin_in_reset(input bit toggle_pair, input logic released, input int quarters);
        int first;
        int origin;
        string problem;
        begin_case(quarters);
        problem = "";
        if (!toggle_pair)
            enter_mode(1'b1, problem);
        into_cycle(600);
        rst_n = 1'b0;
        first = cycle + 1;
        for (int number = 1; number <= 10; number++) begin
            at_cycle(first + number, 300);
            if (toggle_pair)
                pair = number < 10 ? number % 2 : released;
            else
                fd = number < 10 ? number % 2 : released;
        end
        at_cycle(first + 11, 750);
        rst_n = 1'b1;
        origin = cycle;
        through_cycle(origin + up() + 6);
        if (problem == "")
            problem = compare(first, "in reset", first, origin, 0, RESET_PINS);
        if (problem == "")
            problem = power_up_search(origin, origin + up() + 6, fd);
        finish_case($sformatf("%s toggled in reset, %s at release", toggle_pair ? "pair" : "fd",
                              released ? "high" : "low"), problem);
    endtask

    // fd moved while trim_load is high, with a cal_req then too, and moved again
    // after; fd_sel must keep the mode until a cal_req after trim_load falls
    task automatic fd_in_trim(input int quarters);
        int raised;
        logic mode;
        logic [12:0] trimmed;
        string problem;
        begin_case(quarters);
        problem = "";
        mode = fd_sel;
        fd = mode;
        into_cycle(10);
        into_cycle(300);
        raised = cycle;
        trimmed = awake({1'b0, mode, 3'b011, 6'b110101});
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
        problem = compare(raised, "after trim_load", raised + 3, raised + 24, 0, trimmed);
        trim_code = 6'b0;
        trim_half = 1'b0;
        request_in_mode(!mode, problem);
        finish_case($sformatf("fd moved with trim_load high and after, fd_sel %b", mode), problem);
    endtask

    // sensing pairs

    // cal_req with the pair pin at which, so that both pairs get codes of the present offsets
    task automatic calibrate(input logic which, inout string problem);
        int raised;
        logic [12:0] held;
        if (problem != "")
            return;
        pair = which;
        fd = fd_sel;
        at_cycle(cycle + 4, 10);
        request(300, 2 * PERIOD, raised, held);
        through_cycle(raised + both_span() + 7);
        problem = requested_search(raised, raised + both_span() + 7, held, 0, held[9]);
        if (problem != "")
            problem = {"at the cal_req before: ", problem};
    endtask

    // reset with the pair pin at which and fd at mode, so that only that pair has a code
    task automatic restart(input logic which, input logic mode, inout string problem);
        int origin;
        string found;
        pair = which;
        fd = mode;
        pulse_reset(750, origin, found);
        through_cycle(origin + up() + 1);
        if (found == "")
            found = power_up_search(origin, origin + up() + 1, mode);
        if (problem == "" && found != "")
            problem = {"at the power-up before: ", found};
    endtask

    task automatic power_up_pair_high(input int quarters, input int phase, input logic mode);
        int origin;
        string problem;
        begin_pairs(-quarters, quarters);
        pair = 1'b1;
        fd = mode;
        pulse_reset(phase, origin, problem);
        through_cycle(origin + up() + 6);
        if (problem == "")
            problem = power_up_search(origin, origin + up() + 6, mode);
        finish_case($sformatf("pair%s high at reset release, %s", mode ? " and fd" : "",
                              quarters_text(quarters)), problem);
    endtask

    task automatic requested_pairs(input int first, input int second, input logic which);
        int raised;
        logic [12:0] held;
        string problem;
        begin_pairs(first, second);
        pair = which;
        fd = fd_sel;
        at_cycle(cycle + 4, 10);
        request(300, 2 * PERIOD, raised, held);
        through_cycle(raised + both_span() + 9);
        problem = requested_search(raised, raised + both_span() + 9, held, 0, held[9]);
        finish_case($sformatf("cal_req with offsets %s and %s, pair %0d", quarters_text(first),
                              quarters_text(second), which), problem);
    endtask

    // pair moved 300 ns into cycle change_cycle after the reset release, and back a
    // cycle later when pulsed
    task automatic pair_after_reset(input string name, input logic from, input int change_cycle,
                                    input bit pulsed, input int quarters);
        int origin;
        string problem;
        begin_case(quarters);
        pair = from;
        fd = 1'b0;
        pulse_reset(750, origin, problem);
        at_cycle(origin + change_cycle, 300);
        pair = !from;
        if (pulsed) begin
            at_cycle(origin + change_cycle + 1, 300);
            pair = from;
        end
        through_cycle(origin + up() + 9);
        if (problem == "")
            problem = power_up_search(origin, origin + up() + 9);
        finish_case(name, problem);
    endtask

    // A cycle of a requested search, counted from pair 0's sign compare, by the step
    // that strobes in it. A long trial's first cycle is its settling cycle.
    function automatic string search_step(input int step);
        int offset;
        int which;
        if (step < 0)
            return "the mode wait";
        if (step == span())
            return "the wait between the pairs";
        which = step > span();
        offset = which ? step - span() - 1 : step;
        for (int number = 0; number < 6; number++) begin
            if (step_cycle(number) == offset)
                return $sformatf("pair %0d step %0d", which, number);
            if (long_step(number) && step_cycle(number) == offset + 1)
                return $sformatf("pair %0d step %0d settling", which, number);
        end
        return $sformatf("cycle %0d", step);
    endfunction

    // Pair moved away from from 300 ns into step of a requested search, counted from
    // pair 0's sign compare (step -1 is the wait of a mode change), and back a cycle
    // later when pulsed. A fresh case starts from a power-up, so that pair 1 has no
    // code before the search.
    task automatic pair_in_requested(input string name, input logic from, input int step, input bit pulsed,
                                     input bit fresh, input int quarters);
        int raised;
        int start;
        logic mode;
        logic [12:0] held;
        string problem;
        begin_case(quarters);
        problem = "";
        if (fresh)
            restart(1'b0, fd_sel, problem);
        else
            calibrate(from, problem);
        mode = step < 0 ? !fd_sel : fd_sel;
        pair = from;
        fd = mode;
        at_cycle(cycle + 4, 10);
        request(300, 2 * PERIOD, raised, held);
        start = raised + 3 + (step < 0);
        at_cycle(start + step, 300);
        pair = !from;
        if (pulsed) begin
            at_cycle(start + step + 1, 300);
            pair = from;
        end
        through_cycle(start + both_span() + 7);
        if (problem == "")
            problem = requested_search(raised, start + both_span() + 7, held, 0, mode);
        finish_case(name, problem);
    endtask

    // Idle on pair which, both pairs coded by a cal_req when coded, else after a power-up
    // on which alone; then mode is fd_sel and changed the cycle of a change 300 ns in.
    task automatic idle_start(input logic which, input bit coded, inout string problem, output logic mode,
                              output int changed);
        if (coded)
            calibrate(which, problem);
        else
            restart(which, fd_sel, problem);
        mode = fd_sel;
        into_cycle(300);
        changed = cycle;
    endtask

    // pair moved to the other pair while idle and back 8 cycles later; coded runs a
    // cal_req first, else a power-up on from leaves the other pair with no code
    task automatic pair_idle(input string name, input logic from, input bit coded, input int quarters);
        int changed;
        logic mode;
        string problem;
        begin_case(quarters);
        problem = "";
        idle_start(from, coded, problem, mode, changed);
        pair = !from;
        at_cycle(changed + 8, 300);
        pair = from;
        through_cycle(changed + 16);
        want_idle(changed, changed + 16, mode, coded ? 2'b11 : from ? 2'b10 : 2'b01);
        if (problem == "")
            problem = check(changed, "after pair", changed, changed + 16);
        finish_case(name, problem);
    endtask

    // Pair moved while idle, from pair 0 and back, between two different codes or to a
    // pair with no code: pair_sel must move on the same edges as code.
    task automatic pair_code_idle(input string name, input bit coded, input int first, input int second);
        int changed;
        logic mode;
        string problem;
        begin_pairs(first, second);
        problem = "";
        idle_start(1'b0, coded, problem, mode, changed);
        if (problem == "" && (coded ? final_code(0) == final_code(1) : final_code(0) == 6'b0))
            problem = "the case needs code to move with pair_sel";
        pair_moves = 0;
        joint_moves = 0;
        pair = 1'b1;
        at_cycle(changed + 6, 300);
        pair = 1'b0;
        through_cycle(changed + 12);
        want_idle(changed, changed + 12, mode, coded ? 2'b11 : 2'b01);
        if (problem == "")
            problem = check(changed, "after pair", changed, changed + 12);
        if (problem == "" && (pair_moves != 2 || joint_moves != 2))
            problem = $sformatf("pair_sel moved %0d times, %0d of them with code", pair_moves, joint_moves);
        finish_case(name, problem);
    endtask

    // A cal_req on pair 1, with the pin lowered in pair 1's search: pair_sel moves on
    // the accepting edge, at the end of pair 0 and at the end, and code every time
    // with it.
    task automatic pair_code_requested(input string name, input int first, input int second);
        int raised;
        logic [12:0] held;
        string problem;
        begin_pairs(first, second);
        problem = "";
        calibrate(1'b1, problem);
        into_cycle(10);
        pair_moves = 0;
        joint_moves = 0;
        request(300, 2 * PERIOD, raised, held);
        at_cycle(raised + 3 + span() + 1 + step_cycle(3), 300);
        pair = 1'b0;
        through_cycle(raised + both_span() + 9);
        if (problem == "")
            problem = requested_search(raised, raised + both_span() + 9, held, 0, held[9]);
        if (problem == "" && (pair_moves != 3 || joint_moves != 3))
            problem = $sformatf("pair_sel moved %0d times, %0d of them with code", pair_moves, joint_moves);
        finish_case(name, problem);
    endtask

    // fd and pair moved together while idle: the pair change acts as alone, and fd
    // waits for the next cal_req, which takes it with the wait of a mode change
    task automatic fd_with_pair_idle(input string name, input bit coded, input int quarters);
        int changed;
        logic mode;
        string problem;
        begin_case(quarters);
        problem = "";
        idle_start(1'b0, coded, problem, mode, changed);
        fd = !mode;
        pair = 1'b1;
        through_cycle(changed + 12);
        want_idle(changed, changed + 12, mode, coded ? 2'b11 : 2'b01);
        if (problem == "")
            problem = check(changed, "after fd and pair", changed, changed + 12);
        request_in_mode(!mode, problem);
        finish_case(name, problem);
    endtask

    // fd and pair moved together in step 3 of pair 0 in a requested search
    task automatic fd_with_pair_requested(input string name, input int quarters);
        int raised;
        logic mode;
        logic [12:0] held;
        string problem;
        begin_case(quarters);
        problem = "";
        calibrate(1'b0, problem);
        mode = fd_sel;
        into_cycle(10);
        request(300, 2 * PERIOD, raised, held);
        at_cycle(raised + 3 + step_cycle(3), 300);
        fd = !mode;
        pair = 1'b1;
        through_cycle(raised + both_span() + 10);
        if (problem == "")
            problem = requested_search(raised, raised + both_span() + 10, held, 0, mode);
        request_in_mode(!mode, problem);
        finish_case(name, problem);
    endtask

    // cal_req while pair 1, with no code since reset, holds done low: the request
    // must still be accepted, and done returns 13 edges after the accepting edge, 14
    // with a mode change
    task automatic request_uncoded(input string name, input bit mode_change, input int quarters);
        int raised;
        int back;
        logic mode;
        logic [12:0] held;
        string problem;
        begin_case(quarters);
        problem = "";
        restart(1'b0, fd_sel, problem);
        pair = 1'b1;
        mode = fd_sel ^ mode_change;
        fd = mode;
        at_cycle(cycle + 4, 10);
        request(300, 2 * PERIOD, raised, held);
        through_cycle(raised + both_span() + 11);
        if (problem == "" && (held[10] !== 1'b1 || held[7] !== 1'b0))
            problem = $sformatf("no pair without a code before cal_req: %s", show(held));
        if (problem == "")
            problem = requested_search(raised, raised + both_span() + 11, held, 0, mode);
        back = 0;
        for (int number = raised + 1; number <= raised + both_span() + 11 && back == 0; number++)
            if (high_half[number][7] === 1'b1)
                back = number;
        if (problem == "" && back != raised + 3 + both_span() + (mode !== held[9]))
            problem = $sformatf("done back %0d edges after the accepting edge", back - raised - 3);
        finish_case(name, problem);
    endtask


    // Rst_n asserted delay ns into step of pair 1's search, with the pair pin moved to
    // released in reset. After the power-up the pin goes to the other pair, which has
    // a code from before the reset that the reset must have cleared.
    task automatic reset_in_pair_one(input string name, input int step, input int delay, input logic released,
                                     input int quarters);
        int origin;
        int start;
        logic [12:0] held;
        string problem;
        begin_case(quarters);
        problem = "";
        calibrate(1'b0, problem);
        request(300, 2 * PERIOD, origin, held);
        wait_for_search(origin, start);
        if (problem == "" && start == 0)
            problem = "no search within three cycles of cal_req";
        if (start != 0) begin
            at_cycle(start + span() + 1 + step_cycle(step), delay);
            rst_n = 1'b0;
            set_offsets(-quarters, partner(-quarters));
            pair = released;
            into_cycle(1);
            if (problem == "" && pins() !== RESET_PINS)
                problem = $sformatf("after a rising edge in reset: %s", show(pins()));
            into_cycle(750);
            rst_n = 1'b1;
            origin = cycle;
            at_cycle(origin + up() + 2, 300);
            pair = !released;
            through_cycle(origin + up() + 11);
            if (problem == "")
                problem = power_up_search(origin, origin + up() + 11, fd);
        end
        finish_case(name, problem);
    endtask

    // Pair moved twice while trim_load is high, and once more after it falls, or with
    // its fall when late. pair_sel follows the pin, the trimmed code stays until the
    // first change after trim, and that change applies a code that trim must not have
    // written.
    task automatic pair_in_trim(input string name, input bit late, input int quarters);
        int raised;
        int last;
        int moved;
        logic mode;
        logic [12:0] held;
        logic [12:0] trimmed;
        string problem;
        begin_case(quarters);
        problem = "";
        calibrate(1'b0, problem);
        mode = fd_sel;
        into_cycle(300);
        raised = cycle;
        held = high_half[raised];
        trimmed = awake({1'b0, mode, 3'b011, 6'b101101});
        {trim_half, trim_code} = trimmed[6:0];
        trim_load = 1'b1;
        at_cycle(raised + 4, 300);
        pair = 1'b1;
        at_cycle(raised + 7, 300);
        pair = 1'b0;
        at_cycle(raised + 10, 300);
        trim_load = 1'b0;
        if (late)
            pair = 1'b1;
        if (!late) begin
            at_cycle(raised + 16, 300);
            pair = 1'b1;
        end
        at_cycle(raised + 22, 300);
        pair = 1'b0;
        last = raised + 30;
        through_cycle(last);
        trim_code = 6'b0;
        trim_half = 1'b0;
        moved = raised + 13;
        while (moved <= last && selected_at(moved) == selected_at(raised + 12))
            moved++;
        want(raised + 1, raised + 2, held);
        for (int number = raised + 3; number < moved; number++)
            want(number, number, {trimmed[12:11], selected_at(number), trimmed[9:0]});
        want_idle(moved, last, mode, 2'b11);
        if (problem == "")
            problem = check(raised, "after trim_load", raised + 1, last);
        finish_case(name, problem);
    endtask

    // trim_load raised in pair 1 step 2 of a requested search after a power-up on
    // pair 0: pair 0 keeps the code of its finished part, and pair 1 stays without one
    task automatic trim_in_pair_one(input int quarters);
        int raised;
        int start;
        int last;
        logic mode;
        logic [12:0] held;
        logic [12:0] trimmed;
        string problem;
        begin_case(quarters);
        problem = "";
        restart(1'b0, fd_sel, problem);
        mode = fd_sel;
        request(300, 2 * PERIOD, raised, held);
        wait_for_search(raised, start);
        if (problem == "" && start == 0)
            problem = "no search within three cycles of cal_req";
        if (start != 0) begin
            at_cycle(start + span() + 1 + step_cycle(2), 300);
            raised = cycle;
            trimmed = awake({1'b0, mode, 3'b011, 6'b010011});
            {trim_half, trim_code} = trimmed[6:0];
            trim_load = 1'b1;
            at_cycle(raised + 8, 300);
            trim_load = 1'b0;
            at_cycle(raised + 14, 300);
            pair = 1'b1;
            at_cycle(raised + 20, 300);
            pair = 1'b0;
            last = raised + 28;
            through_cycle(last);
            trim_code = 6'b0;
            trim_half = 1'b0;
            want(raised + 3, raised + 16, trimmed);
            want_idle(raised + 17, last, mode, 2'b01);
            if (problem == "")
                problem = check(raised, "after trim_load", raised + 3, last);
        end
        finish_case("trim_load in pair 1 step 2 of a requested search", problem);
    endtask

    // power-down

    // ena lowered 300 ns into cycle fall_cycle after the reset release, or low through
    // the reset when fall_cycle is 0, and raised again width cycles later when width is
    // set. The power-up search runs all the same with ena_sel high. The sensor sleeps
    // from the end of the search or from the edge that sees ena low, whichever comes
    // later, and a wake two cycles into the sleep applies the code.
    task automatic ena_in_power_up(input string name, input logic which, input logic mode,
                                   input int fall_cycle, input int width, input int quarters);
        int origin;
        int asleep;
        int last;
        string problem;
        begin_case(quarters);
        pair = which;
        fd = mode;
        if (fall_cycle == 0)
            ena = 1'b0;
        pulse_reset(750, origin, problem);
        if (fall_cycle > 0) begin
            at_cycle(origin + fall_cycle, 300);
            ena = 1'b0;
        end
        asleep = origin + fall_cycle + 3 > origin + up() ? origin + fall_cycle + 3 : origin + up();
        if (width > 0)
            at_cycle(origin + fall_cycle + width, 300);
        else
            at_cycle(asleep + 2, 300);
        ena = 1'b1;
        last = (asleep > cycle ? asleep : cycle) + 3 + wake_wait() + 3;
        through_cycle(last);
        if (problem == "") begin
            want_power_up(origin, last, mode);
            want_rest(origin + up(), last, mode, codes_now(), which ? 2'b10 : 2'b01, AWAKE);
            problem = check(origin, "after reset", origin + 1, last);
        end
        finish_case(name, problem);
    endtask

    // A cal_req after a calibration in mode from, with fd at to and new offsets, and ena
    // lowered lead cycles after cal_req rises (a cycle before it when lead is -1). When
    // width is set, ena rises width ns after it fell, else two cycles into the sleep.
    // The search runs until the sequencer sees ena low. Each pair whose search ended
    // keeps its new code and mode, the other its old ones, and a wake applies the kept
    // code of the selected pair if it was found in the mode of fd_sel.
    task automatic ena_in_requested(input string name, input logic which, input logic from, input logic to,
                                    input int lead, input int width, input int quarters);
        int raised;
        int accepted_at;
        int start;
        int ended;
        int asleep;
        int last;
        bit accepted;
        bit waited;
        logic mode;
        logic [1:0] written;
        logic [1:0] usable;
        logic [11:0] previous;
        logic [11:0] kept;
        logic [12:0] held;
        string problem;
        begin_case(quarters);
        problem = "";
        enter_mode(from, problem);
        calibrate(which, problem);
        previous = codes_now();
        set_offsets(-quarters, partner(-quarters));
        kept = codes_now();
        fd = to;
        at_cycle(cycle + 2, 10);
        if (lead < 0) begin
            into_cycle(300);
            ena = 1'b0;
        end
        into_cycle(300);
        raised = cycle;
        held = high_half[raised];
        cal_req = 1'b1;
        if (lead == 0)
            ena = 1'b0;
        for (int number = raised + 1; number <= raised + (lead > 2 ? lead : 2); number++) begin
            at_cycle(number, 300);
            if (number == raised + 2)
                cal_req = 1'b0;
            if (number == raised + lead)
                ena = 1'b0;
        end
        if (width > 0) begin
            #(width);
            ena = 1'b1;
        end
        through_cycle(raised + lead + 2);
        asleep = sleep_edge(raised + 1, raised + lead + 3);
        if (width == 0) begin
            at_cycle(asleep + 2, 300);
            ena = 1'b1;
        end
        if (asleep == 0)
            asleep = CYCLES;

        // The request is accepted on the third edge, unless the sequencer sleeps from
        // that edge on.
        waited = to != from;
        accepted_at = raised + 3;
        accepted = asleep > accepted_at;
        start = accepted_at + waited;
        ended = start + both_span();
        mode = accepted ? to : from;
        written[0] = accepted && asleep > start + span();
        written[1] = accepted && asleep > ended;
        for (int index = 0; index < 2; index++) begin
            if (!written[index])
                kept[6 * index +: 6] = previous[6 * index +: 6];
            usable[index] = (written[index] ? to : from) == mode;
        end
        last = (asleep < ended ? asleep : ended) + 8 + wake_wait() + 3;
        through_cycle(last);
        want(raised + 1, last, held);
        if (accepted)
            void'(want_requested(start, to, waited));
        want_rest(accepted ? (asleep < ended ? asleep : ended) : raised + 1, last, mode, kept, usable, AWAKE);
        if (problem == "")
            problem = check(raised, "after cal_req", raised + 1, last);
        finish_case($sformatf("%s, pair %0d, fd_sel %0d to %0d", name, which, from, to), problem);
    endtask

    // the cycle that a lead of ena_in_requested cuts, by name
    function automatic string cut_name(input int lead, input bit waited);
        int step;
        if (lead < 0)
            return "ena lowered a cycle before cal_req";
        if (lead == 0)
            return "ena lowered with cal_req";
        step = lead - 1 - waited;
        if (step == both_span())
            return "ena lowered for a sleep after done of a requested search";
        return {"ena lowered for a sleep after ", search_step(step), " of a requested search"};
    endfunction

    // ena lowered delay ns into a cycle and raised width ns later while idle with both
    // pairs coded. A pulse that no edge samples changes nothing; one that an edge
    // samples gives a sleep and a full wake.
    task automatic ena_pulse(input string name, input logic which, input int delay, input int width,
                             input int quarters);
        int changed;
        string problem;
        begin_case(quarters);
        problem = "";
        calibrate(which, problem);
        into_cycle(delay);
        changed = cycle;
        ena = 1'b0;
        #(width);
        ena = 1'b1;
        through_cycle(changed + 8 + wake_wait());
        want_rest(changed + 1, changed + 8 + wake_wait(), fd_sel, codes_now(), 2'b11, AWAKE);
        if (problem == "")
            problem = check(changed, "after ena", changed + 1, changed + 8 + wake_wait());
        finish_case(name, problem);
    endtask

    // ena lowered, raised, and lowered for one cycle in the wake wait: the wait starts
    // again after the second sleep
    task automatic ena_pulse_waking(input int quarters);
        int changed;
        string problem;
        begin_case(quarters);
        problem = "";
        calibrate(1'b0, problem);
        into_cycle(300);
        changed = cycle;
        ena = 1'b0;
        at_cycle(changed + 5, 300);
        ena = 1'b1;
        at_cycle(changed + 10, 300);
        ena = 1'b0;
        at_cycle(changed + 11, 300);
        ena = 1'b1;
        through_cycle(changed + 18 + wake_wait());
        want_rest(changed + 1, changed + 18 + wake_wait(), fd_sel, codes_now(), 2'b11, AWAKE);
        if (problem == "")
            problem = check(changed, "after ena", changed + 1, changed + 18 + wake_wait());
        finish_case("ena pulse of 1 period in the wake wait", problem);
    endtask

    // cal_req around a sleep with both pairs coded, by when: 0 raised while asleep,
    // 1 raised with ena, 2 raised while asleep and held through the wake, 3 raised in
    // the last cycle of the wake wait, 4 raised in the cycle in which done returns.
    // Only the last is taken, because the others were sampled while not awake and idle.
    task automatic request_around_sleep(input string name, input logic which, input int when,
                                        input int quarters);
        int changed;
        int asleep;
        int woke;
        int raised;
        int last;
        logic mode;
        logic [12:0] held;
        string problem;
        begin_case(quarters);
        problem = "";
        calibrate(which, problem);
        mode = fd_sel;
        into_cycle(300);
        changed = cycle;
        ena = 1'b0;
        asleep = changed + 3;
        woke = asleep + 7;
        if (when == 0 || when == 2) begin
            at_cycle(asleep + 1, 300);
            cal_req = 1'b1;
        end
        if (when == 0) begin
            at_cycle(asleep + 3, 300);
            cal_req = 1'b0;
        end
        at_cycle(asleep + 4, 300);
        ena = 1'b1;
        if (when == 1) begin
            cal_req = 1'b1;
            at_cycle(asleep + 6, 300);
            cal_req = 1'b0;
        end
        if (when == 3 || when == 4) begin
            at_cycle(woke + wake_wait() + when - 4, 300);
            cal_req = 1'b1;
            at_cycle(cycle + 2, 300);
            cal_req = 1'b0;
        end
        if (when == 2) begin
            at_cycle(woke + wake_wait() + 3, 300);
            cal_req = 1'b0;
        end
        raised = woke + wake_wait();
        last = raised + both_span() + 10;
        through_cycle(last);
        want_rest(changed + 1, last, mode, codes_now(), 2'b11, AWAKE);
        if (when == 4)
            want_idle(want_requested(raised + 3, mode, 0), last, mode, 2'b11);
        if (problem == "")
            problem = check(changed, "after ena", changed + 1, last);
        finish_case(name, problem);
    endtask

    // Power-up on one pair alone, a sleep, and a wake with the pin at which: the kept
    // code and done after the wait, or for a pair with no code done low until a
    // cal_req while awake.
    task automatic wake_on_pair(input string name, input logic which, input bit coded, input int quarters);
        int changed;
        int last;
        logic mode;
        logic [1:0] usable;
        string problem;
        begin_case(quarters);
        problem = "";
        restart(coded ? which : !which, fd_sel, problem);
        mode = fd_sel;
        usable = (coded ? which : !which) ? 2'b10 : 2'b01;
        into_cycle(300);
        changed = cycle;
        ena = 1'b0;
        at_cycle(changed + 3, 300);
        pair = which;
        at_cycle(changed + 6, 300);
        ena = 1'b1;
        last = changed + 9 + wake_wait() + 4;
        through_cycle(last);
        want_rest(changed + 1, last, mode, codes_now(), usable, AWAKE);
        if (problem == "")
            problem = check(changed, "after ena", changed + 1, last);
        if (!coded)
            request_in_mode(mode, problem);
        finish_case(name, problem);
    endtask

    // trim_load around a sleep with both pairs coded, by when: 0 raised and lowered
    // while asleep, 1 raised while asleep and held through the wake, 2 raised in the
    // wake wait. While it is high the trimmed code stands, with done and the switches
    // as the power state sets them. Lowered while asleep it leaves the kept code for the
    // wake; lowered while awake it leaves the trimmed code, as when awake throughout.
    task automatic trim_around_sleep(input string name, input int when, input int quarters);
        int changed;
        int asleep;
        int woke;
        int trim_from;
        int trim_to;
        int last;
        logic [12:0] value;
        logic [6:0] trimmed;
        string problem;
        begin_case(quarters);
        problem = "";
        calibrate(1'b0, problem);
        trimmed = 7'b1_101001;
        into_cycle(300);
        changed = cycle;
        ena = 1'b0;
        asleep = changed + 3;
        woke = when == 0 ? asleep + 11 : when == 1 ? asleep + 7 : asleep + 5;
        if (when == 2) begin
            at_cycle(woke - 3, 300);
            ena = 1'b1;
        end
        at_cycle(when == 2 ? woke + 1 : asleep + 1, 300);
        {trim_half, trim_code} = trimmed;
        trim_load = 1'b1;
        trim_from = cycle + 3;
        if (when == 0) begin
            at_cycle(asleep + 5, 300);
            trim_load = 1'b0;
            trim_to = asleep + 8;
        end
        if (when != 2) begin
            at_cycle(woke - 3, 300);
            ena = 1'b1;
        end
        if (when != 0) begin
            at_cycle(woke + wake_wait() + 2, 300);
            trim_load = 1'b0;
        end
        last = woke + wake_wait() + 8;
        if (when != 0)
            trim_to = last + 1;
        through_cycle(last);
        trim_code = 6'b0;
        trim_half = 1'b0;
        want_rest(changed + 1, last, fd_sel, codes_now(), 2'b11, AWAKE);
        for (int number = trim_from; number < trim_to; number++) begin
            value = want_high[number];
            want(number, number, {value[11], value[11:7], trimmed});
        end
        if (problem == "")
            problem = check(changed, "after ena", changed + 1, last);
        finish_case(name, problem);
    endtask

    // rst_n pulsed while asleep with both pairs coded: the power-up search runs with
    // ena_sel high and ena still low, then the sensor sleeps, and only the pair taken
    // at the release has a code. The pin then moves to the other pair, and ena rises in
    // the power-up search (early) or after it.
    task automatic reset_asleep(input string name, input bit early, input int quarters);
        int changed;
        int origin;
        int last;
        logic mode;
        string problem;
        begin_case(quarters);
        problem = "";
        calibrate(1'b0, problem);
        mode = fd_sel;
        into_cycle(300);
        changed = cycle;
        ena = 1'b0;
        at_cycle(changed + 5, 300);
        set_offsets(-quarters, partner(-quarters));
        pulse_reset(750, origin, problem);
        if (early) begin
            at_cycle(origin + 6, 300);
            ena = 1'b1;
        end
        at_cycle(origin + up() + 3, 300);
        pair = 1'b1;
        if (!early) begin
            at_cycle(origin + up() + 5, 300);
            ena = 1'b1;
        end
        last = origin + up() + 8 + wake_wait() + 3;
        through_cycle(last);
        want_power_up(origin, last, mode);
        want_rest(origin + up(), last, mode, codes_now(), 2'b01, AWAKE);
        if (problem == "")
            problem = check(origin, "after reset", origin + 1, last);
        request_in_mode(mode, problem);
        finish_case(name, problem);
    endtask

    // fd and pair moved on the same instant as ena falls (rising 0) or as ena rises
    // after a sleep (rising 1), idle on pair 0 with both pairs coded or with pair 0
    // alone. The pair is applied as the power state allows, and fd waits for the next
    // cal_req, which takes it with the wait of a mode change.
    task automatic ena_with_fd_pair(input string name, input bit rising, input bit coded, input int quarters);
        int first;
        int last;
        logic mode;
        string problem;
        begin_case(quarters);
        problem = "";
        if (coded)
            calibrate(1'b0, problem);
        else
            restart(1'b0, fd_sel, problem);
        mode = fd_sel;
        into_cycle(300);
        first = cycle;
        if (rising) begin
            ena = 1'b0;
            at_cycle(first + 5, 300);
        end
        ena = rising;
        fd = !mode;
        pair = 1'b1;
        if (!rising) begin
            at_cycle(first + 6, 300);
            ena = 1'b1;
        end
        last = first + 12 + wake_wait();
        through_cycle(last);
        want_rest(first + 1, last, mode, codes_now(), coded ? 2'b11 : 2'b01, AWAKE);
        if (problem == "")
            problem = check(first, "after ena", first + 1, last);
        request_in_mode(!mode, problem);
        finish_case(name, problem);
    endtask

    // pair moved in the wake wait, from pair 0 with a code to pair 1 with or without
    // one: the wait runs on, and done comes at its end only for a pair with a code
    task automatic pair_waking(input string name, input bit coded, input int quarters);
        int changed;
        int last;
        string problem;
        begin_case(quarters);
        problem = "";
        if (coded)
            calibrate(1'b0, problem);
        else
            restart(1'b0, fd_sel, problem);
        into_cycle(300);
        changed = cycle;
        ena = 1'b0;
        at_cycle(changed + 5, 300);
        ena = 1'b1;
        at_cycle(changed + 9, 300);
        pair = 1'b1;
        last = changed + 12 + wake_wait();
        through_cycle(last);
        want_rest(changed + 1, last, fd_sel, codes_now(), coded ? 2'b11 : 2'b01, AWAKE);
        if (problem == "")
            problem = check(changed, "after ena", changed + 1, last);
        finish_case(name, problem);
    endtask

    // trim_load raised and lowered while awake, then a sleep and a wake: the trimmed code
    // stands until the sleep, which shows the kept code, and the wake applies the kept code
    task automatic trim_before_sleep(input int quarters);
        int raised;
        int last;
        logic [12:0] value;
        logic [6:0] trimmed;
        string problem;
        begin_case(quarters);
        problem = "";
        calibrate(1'b1, problem);
        trimmed = 7'b1_001101;
        into_cycle(300);
        raised = cycle;
        {trim_half, trim_code} = trimmed;
        trim_load = 1'b1;
        at_cycle(raised + 5, 300);
        trim_load = 1'b0;
        at_cycle(raised + 8, 300);
        ena = 1'b0;
        at_cycle(raised + 13, 300);
        ena = 1'b1;
        last = raised + 20 + wake_wait();
        through_cycle(last);
        trim_code = 6'b0;
        trim_half = 1'b0;
        want_rest(raised + 1, last, fd_sel, codes_now(), 2'b11, AWAKE);
        for (int number = raised + 3; number < raised + 11; number++) begin
            value = want_high[number];
            want(number, number, {value[11], value[11:7], trimmed});
        end
        if (problem == "")
            problem = check(raised, "after trim_load", raised + 1, last);
        finish_case("trim_load lowered before a sleep", problem);
    endtask

    // Both pairs coded, then a sleep in which both offsets move by 3 C, as when the
    // monitored block heats up: the wake applies the codes kept from before the sleep.
    task automatic wake_after_offset_moved(input logic which, input int quarters);
        int changed;
        int last;
        logic [11:0] kept;
        string problem;
        begin_case(quarters);
        problem = "";
        calibrate(which, problem);
        kept = codes_now();
        into_cycle(300);
        changed = cycle;
        ena = 1'b0;
        at_cycle(changed + 4, 300);
        set_offsets(offset_quarters[0] + 12, offset_quarters[1] - 12);
        at_cycle(changed + 7, 300);
        ena = 1'b1;
        last = changed + 14 + wake_wait();
        through_cycle(last);
        if (problem == "" && kept == codes_now())
            problem = "the case needs the moved offsets to give other codes";
        want_rest(changed + 1, last, fd_sel, kept, 2'b11, AWAKE);
        if (problem == "")
            problem = check(changed, "after ena", changed + 1, last);
        finish_case($sformatf("wake on pair %0d after the offsets moved by 3 C while asleep", which),
                    problem);
    endtask

    // trim_load and ena low through a reset: the load replaces the power-up search and
    // the sensor sleeps from the first edge after the internal reset, showing the
    // trimmed code. A wake applies it, and it stays after trim_load falls.
    task automatic trim_asleep_through_reset(input int quarters);
        int origin;
        int last;
        logic [12:0] value;
        logic [6:0] trimmed;
        string problem;
        begin_case(quarters);
        trimmed = 7'b0_010110;
        {trim_half, trim_code} = trimmed;
        trim_load = 1'b1;
        ena = 1'b0;
        pulse_reset(750, origin, problem);
        at_cycle(origin + 6, 300);
        ena = 1'b1;
        at_cycle(origin + 12 + wake_wait(), 300);
        trim_load = 1'b0;
        last = origin + 16 + wake_wait();
        through_cycle(last);
        trim_code = 6'b0;
        trim_half = 1'b0;
        want(origin + 1, origin + 2, RESET_PINS);
        want_rest(origin + 3, last, fd_sel, 12'b0, 2'b11, ASLEEP);
        for (int number = origin + 3; number <= last; number++) begin
            value = want_high[number];
            want(number, number, {value[11], value[11:7], trimmed});
        end
        if (problem == "")
            problem = check(origin, "after reset", origin + 1, last);
        finish_case("trim_load held through reset with ena low", problem);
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

        for (int raise_cycle = 5; raise_cycle < up(); raise_cycle++)
            request_after_reset($sformatf("cal_req in search cycle %0d", raise_cycle), raise_cycle,
                                2 * PERIOD, 31 - 5 * raise_cycle);
        request_after_reset("cal_req from search cycle 6 held across done", 6, 15 * PERIOD, 14);
        request_after_reset("cal_req from search cycle 10 held across done", 10, 15 * PERIOD, -14);
        request_in_requested("second cal_req in step 2 of a requested search", step_cycle(2), 2 * PERIOD, 33);
        request_in_requested("second cal_req in step 5 of a requested search, held", step_cycle(5),
                             15 * PERIOD, -33);
        request_in_requested("second cal_req in the wait between the pairs of a requested search", span(),
                             2 * PERIOD, 12);
        request_in_requested("second cal_req in pair 1 step 2 of a requested search",
                             span() + 1 + step_cycle(2), 2 * PERIOD, -12);
        request_in_requested("second cal_req in pair 1 step 5 of a requested search, held",
                             span() + 1 + step_cycle(5), 15 * PERIOD, 28);

        trim_in_search("trim_load in the power-up search", 0, 23);
        trim_in_search("trim_load in a requested search", 1, -17);
        trim_through_reset();

        reset_in_search("rst_n in the power-up search, clock high", 0, step_cycle(3), 300, 15);
        reset_in_search("rst_n in the power-up search, strobe high", 0, step_cycle(1), 650, -15);
        reset_in_search("rst_n in a requested search", 1, step_cycle(4), 300, 31);
        long_reset();

        // output mode
        fd_pulse_idle("fd pulsed for 1 cycle while calibrated, fd_sel 0", 1'b0, 1, 19);
        fd_pulse_idle("fd pulsed for 6 cycles while calibrated, fd_sel 0", 1'b0, 6, -19);

        for (int change_cycle = 1; change_cycle <= 4; change_cycle++)
            fd_after_reset($sformatf("fd raised in wait cycle %0d", change_cycle), 1'b0, change_cycle, 0, 0,
                           9 * change_cycle - 23);
        fd_after_reset("fd pulsed in wait cycle 2", 1'b0, 2, 1, 0, 12);
        fd_after_reset("fd raised with cal_req in wait cycle 3", 1'b0, 3, 0, 1, -6);
        for (int change_cycle = 5; change_cycle < up(); change_cycle++)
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

        pin_in_reset(1'b0, 1'b0, 4);
        pin_in_reset(1'b0, 1'b1, -4);

        // sensing pairs
        for (int quarters = -34; quarters <= 34; quarters += 4)
            power_up_pair_high(quarters, 250 * (1 + (quarters + 36) % 3), 1'b0);
        power_up_pair_high(19, 750, 1'b1);
        power_up_pair_high(-26, 250, 1'b1);
        pin_in_reset(1'b1, 1'b1, 11);
        pin_in_reset(1'b1, 1'b0, -11);

        requested_pairs(20, -20, 1'b0);
        requested_pairs(-20, 20, 1'b1);
        requested_pairs(34, -34, 1'b0);
        requested_pairs(-34, 34, 1'b1);
        requested_pairs(1, -1, 1'b0);
        requested_pairs(-1, 1, 1'b1);
        requested_pairs(13, -29, 1'b1);
        requested_pairs(-31, 7, 1'b0);

        pair_idle("pair raised while idle to a pair with a code", 1'b0, 1, 23);
        pair_idle("pair lowered while idle to a pair with a code", 1'b1, 1, -23);
        pair_idle("pair raised while idle to a pair with no code", 1'b0, 0, -9);
        pair_idle("pair lowered while idle to a pair with no code", 1'b1, 0, 9);

        for (int change_cycle = 1; change_cycle <= 4; change_cycle++)
            pair_after_reset($sformatf("pair raised in wait cycle %0d", change_cycle), 1'b0, change_cycle, 0,
                             11 * change_cycle - 27);
        for (int change_cycle = 5; change_cycle < up(); change_cycle++)
            pair_after_reset($sformatf("pair raised in search cycle %0d", change_cycle), 1'b0, change_cycle,
                             0, 33 - 6 * change_cycle);
        for (int change_cycle = 1; change_cycle <= 4; change_cycle++)
            pair_after_reset($sformatf("pair pulsed in wait cycle %0d", change_cycle), 1'b0, change_cycle, 1,
                             27 - 11 * change_cycle);
        for (int change_cycle = 5; change_cycle < up(); change_cycle++)
            pair_after_reset($sformatf("pair pulsed in search cycle %0d", change_cycle), 1'b0, change_cycle,
                             1, 6 * change_cycle - 33);
        pair_after_reset("pair lowered in search cycle 7", 1'b1, 7, 0, 18);
        pair_after_reset("pair lowered in search cycle 10", 1'b1, 10, 0, -24);

        for (int step = -1; step < both_span(); step++)
            pair_in_requested({"pair raised to a pair with no code in ", search_step(step),
                               " of a requested search"}, 1'b0, step, 0, 1,
                              step <= 12 ? 5 * step - 29 : 5 * step - 94);
        for (int step = -1; step < both_span(); step++)
            pair_in_requested({"pair pulsed in ", search_step(step), " of a requested search"}, 1'b0, step,
                              1, 0, 31 - 4 * step);
        for (int step = -1; step < both_span(); step++)
            pair_in_requested({"pair lowered in ", search_step(step), " of a requested search"}, 1'b1, step,
                              0, 0, 3 * step - 17);

        pair_code_idle("code and pair_sel on one edge, idle between two codes", 1, 13, -22);
        pair_code_idle("code and pair_sel on one edge, idle to a pair with no code", 0, -17, 30);
        pair_code_requested("code and pair_sel on one edge through a requested search", -17, 22);

        fd_with_pair_idle("fd and pair moved together while idle, to a pair with a code", 1, 27);
        fd_with_pair_idle("fd and pair moved together while idle, to a pair with no code", 0, -27);
        fd_with_pair_requested("fd and pair moved together in a requested search", 15);

        request_uncoded("cal_req with done low on a pair with no code", 0, 21);
        request_uncoded("cal_req with done low on a pair with no code, mode change", 1, -21);

        reset_in_pair_one("rst_n in pair 1 step 2 of a requested search, pair low at release", 2, 300, 1'b0,
                          26);
        reset_in_pair_one("rst_n in pair 1 step 4 of a requested search, strobe high, pair high at release",
                          4, 650, 1'b1, -26);

        pair_in_trim("pair moved with trim_load high and after", 0, 17);
        pair_in_trim("pair moved with trim_load high and with its fall", 1, -17);
        trim_in_pair_one(-6);

        // power-down
        for (int which = 0; which < 2; which++)
            for (int mode = 0; mode < 2; mode++) begin
                ena_in_power_up($sformatf("ena low at reset release, pair %0d, fd %0d", which, mode), which,
                                mode, 0, 0, 17 - 11 * which - 7 * mode);
                for (int fall_cycle = 1; fall_cycle <= up(); fall_cycle++)
                    ena_in_power_up($sformatf("ena lowered in power-up cycle %0d, pair %0d, fd %0d",
                                              fall_cycle, which, mode), which, mode, fall_cycle, 0,
                                    (7 * fall_cycle + 23 * which + 11 * mode) % 69 - 34);
            end
        ena_in_power_up("ena pulsed low for 3 cycles from power-up cycle 3", 1'b0, 1'b0, 3, 3, 22);
        ena_in_power_up("ena pulsed low for 3 cycles from power-up cycle 7, pair 1", 1'b1, 1'b0, 7, 3, -22);

        for (int index = 0; index < 8; index++) begin
            logic which;
            logic from;
            logic to;
            int leads;
            which = index[0];
            from = index[1];
            to = index[1] ^ index[2];
            leads = both_span() + index[2] + 1;
            for (int lead = -1; lead <= leads; lead++)
                ena_in_requested(cut_name(lead, from != to), which, from, to, lead, 0,
                                 (13 * lead + 5 * index + 40) % 67 - 33 == 0 ? 9 :
                                 (13 * lead + 5 * index + 40) % 67 - 33);
        end
        ena_in_requested("ena pulse of 0.3 period between edges in pair 0 step 3", 1'b0, fd_sel, fd_sel,
                         3 + step_cycle(3), 300, 26);
        ena_in_requested("ena pulse of 0.3 period across an edge in pair 0 step 3", 1'b0, fd_sel, fd_sel,
                         3 + step_cycle(3), 550 + PERIOD / 2 - 300, -26);

        ena_pulse("ena pulse of 0.3 period between edges", 1'b0, 300, 300, 15);
        ena_pulse("ena pulse of 0.3 period across an edge", 1'b1, 850, 300, -15);
        ena_pulse("ena pulse of 1 period", 1'b0, 300, PERIOD, 28);
        ena_pulse("ena pulse of 1.5 periods", 1'b1, 300, 3 * PERIOD / 2, -28);
        ena_pulse("ena pulse of 2 periods", 1'b0, 300, 2 * PERIOD, 3);
        ena_pulse_waking(-3);

        request_around_sleep("cal_req while asleep", 1'b0, 0, 19);
        request_around_sleep("cal_req while asleep, pair 1", 1'b1, 0, -19);
        request_around_sleep("cal_req raised with ena on the waking edge", 1'b0, 1, 31);
        request_around_sleep("cal_req held from sleep through the wake", 1'b1, 2, -31);
        request_around_sleep("cal_req in the last cycle of the wake wait", 1'b0, 3, 8);
        request_around_sleep("cal_req in the cycle of done after a wake", 1'b1, 4, -8);

        wake_on_pair("wake on pair 0 with a code", 1'b0, 1, 24);
        wake_on_pair("wake on pair 1 with a code", 1'b1, 1, -24);
        wake_on_pair("cal_req with done low after a wake on pair 0 with no code", 1'b0, 0, 13);
        wake_on_pair("cal_req with done low after a wake on pair 1 with no code", 1'b1, 0, -13);
        wake_after_offset_moved(1'b0, 14);
        wake_after_offset_moved(1'b1, -14);

        trim_around_sleep("trim_load while asleep", 0, 16);
        trim_around_sleep("trim_load held through a wake", 1, -16);
        trim_around_sleep("trim_load in the wake wait", 2, 30);
        trim_asleep_through_reset(5);
        trim_before_sleep(-25);
        pair_waking("pair raised in the wake wait to a pair with a code", 1, -5);
        pair_waking("pair raised in the wake wait to a pair with no code", 0, 25);

        reset_asleep("rst_n while asleep, ena raised after the power-up search", 0, 11);
        reset_asleep("rst_n while asleep, ena raised in the power-up search", 1, -11);

        ena_with_fd_pair("fd and pair moved with ena lowered, to a pair with a code", 0, 1, 20);
        ena_with_fd_pair("fd and pair moved with ena lowered, to a pair with no code", 0, 0, -20);
        ena_with_fd_pair("fd and pair moved with ena raised, to a pair with a code", 1, 1, 27);
        ena_with_fd_pair("fd and pair moved with ena raised, to a pair with no code", 1, 0, -27);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
