`timescale 1ns/1ps

// Offset search, sequencer and power state of the Hunvelt sensor. At reset release, and on a
// cal_req accepted while awake, it nulls each sensing pair's offset with a sign compare and five
// magnitude trials MSB first, keeps one code per pair, and applies the selected pair's code with
// the half step on. Once the power-up search has ended, ena puts the analog side to sleep through
// ena_sel, and a wake applies the kept code without a search and raises done after a short wait.
module hv_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_req,
    input  logic       cmp,
    input  logic       trim_load,
    input  logic [5:0] trim_code,
    input  logic       trim_half,
    input  logic       fd,
    input  logic       pair,
    input  logic       ena,
    output logic [5:0] code,
    output logic       half,
    output logic       strobe,
    output logic       done,
    output logic       fd_sel,
    output logic       pair_sel,
    output logic       ena_sel,
    output logic       connect
);

    // trials that get a second cycle before their strobe
    localparam logic [4:0] LONG_TRIALS = 5'b11000;

    // Power-up: sign strobe in cycle 5, then one cycle per trial and one more per long
    // trial, and done on the edge that starts LAST_CYCLE.
    localparam logic [3:0] SIGN_CYCLE = 4'd5;
    localparam logic [3:0] LAST_CYCLE = 4'd11 + 4'($countones(LONG_TRIALS));

    // Cycles from a wake to done, while the bias restarts and the output and the pin settle.
    // Four left the output 4 mV short at done on the extracted circuit, so we wait six.
    localparam logic [2:0] WAKE_WAIT = 3'd6;

    // The reset synchroniser uses up the first two edges after rst_n rises, so
    // the cycle count leaves reset at 2 and the next edge starts cycle 3.
    localparam logic [3:0] RESET_CYCLE = 4'd2;

    logic [1:0] reset_sync;
    logic       core_rst_n;
    logic [1:0] request_sync;
    logic       request_seen;
    logic [1:0] idle_sync;
    logic [1:0] trim_sync;
    logic [1:0] fd_sync;
    logic [1:0] pair_sync;
    logic [1:0] ena_sync;
    logic       released;
    logic       accept;
    logic       trimming;
    logic       awake;
    logic [3:0] cycle;
    logic       searching;
    logic       paused;
    logic       powered;
    logic [2:0] hold;
    logic [4:0] trial;
    logic [4:0] next_trial;
    logic       keep;
    logic       request_edge;
    logic       idle;
    logic       selected;
    logic       both;
    logic [5:0] kept [2];
    logic [1:0] valid;
    logic [1:0] kept_fd;
    logic       usable;
    logic [5:0] stored;
    logic [5:0] found;

    // reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign core_rst_n = reset_sync[1];

    // pin synchronisers
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            request_sync <= 2'b00;
            request_seen <= 1'b0;
            idle_sync    <= 2'b00;
            trim_sync    <= 2'b00;
            fd_sync      <= 2'b00;
            pair_sync    <= 2'b00;
            ena_sync     <= 2'b00;
        end else begin
            request_sync <= {request_sync[0], cal_req};
            request_seen <= request_sync[1];
            idle_sync    <= {idle_sync[0], idle};
            trim_sync    <= {trim_sync[0], trim_load};
            fd_sync      <= {fd_sync[0], fd};
            pair_sync    <= {pair_sync[0], pair};
            ena_sync     <= {ena_sync[0], ena};
        end

    // The idle flag is delayed as much as cal_req, so a request is judged by the
    // state in which the pin was sampled. A request raised in the last two search
    // cycles would otherwise leave the synchroniser after the search and start a
    // second one. Idle, not done, because a pair with no code yet holds done low
    // and must still take a request. Asleep or in the wait after a wake the
    // sensor is not idle, so a cal_req then is ignored.
    assign idle         = cycle >= SIGN_CYCLE && !searching && !paused && ena_sel && hold == 3'd0;
    assign trimming     = trim_sync[1];
    assign awake        = ena_sync[1];
    assign request_edge = request_sync[1] && !request_seen && idle_sync[1];
    assign keep         = (cmp == code[5]);
    assign selected     = pair_sync[1];

    // The sequencer takes a request only when idle, awake and not overridden. Awake
    // too, because on the edge that starts a sleep ena_sel is still high, and fd_sel
    // must not take a request that the sequencer drops.
    assign accept = !trimming && awake && idle && request_edge;

    // the code that the last magnitude trial leaves, and the next trial
    assign found      = {code[5], keep ? code[4:0] : code[4:0] & ~trial};
    assign next_trial = trial == 5'b0 ? 5'b10000 : trial >> 1;

    // A kept code is applied only in the mode that found it: a cal_req that changed the mode and
    // was cut short leaves the other pair with a code of the old mode, which waits for a cal_req.
    assign usable = valid[selected] && kept_fd[selected] == fd_sel;
    assign stored = usable ? kept[selected] : 6'b0;

    // output mode
    // An fd edge alone must not start a search, because the monitored block may be hot
    // then and the search would null a real difference. So fd_sel moves only on the
    // first edge out of reset and on an accepted request.
    always_ff @(posedge clk or negedge core_rst_n)
        if (!core_rst_n) begin
            released <= 1'b0;
            fd_sel   <= 1'b0;
        end else if (!released) begin
            released <= 1'b1;
            fd_sel   <= fd_sync[1];
        end else if (accept) begin
            fd_sel   <= fd_sync[1];
        end

    // sequence, search and power state
    // ena_sel is high through reset and the power-up search, so that search always runs and
    // ends within the start-up row; after it, ena_sel follows the synchronised ena.
    always_ff @(posedge clk or negedge core_rst_n)
        if (!core_rst_n) begin
            cycle     <= RESET_CYCLE;
            searching <= 1'b0;
            paused    <= 1'b0;
            powered   <= 1'b0;
            hold      <= 3'd0;
            trial     <= 5'b0;
            code      <= 6'b0;
            half      <= 1'b0;
            done      <= 1'b0;
            connect   <= 1'b0;
            ena_sel   <= 1'b1;
            pair_sel  <= 1'b0;
            both      <= 1'b0;
            kept[0]   <= 6'b0;
            kept[1]   <= 6'b0;
            valid     <= 2'b00;
            kept_fd   <= 2'b00;
        end else if (powered && !awake) begin
            // asleep: any search is cut short, the outputs are open and the code pins show the
            // code that a wake would apply
            ena_sel   <= 1'b0;
            cycle     <= LAST_CYCLE;
            searching <= 1'b0;
            paused    <= 1'b0;
            both      <= 1'b0;
            hold      <= 3'd0;
            trial     <= 5'b0;
            done      <= 1'b0;
            connect   <= 1'b0;
            pair_sel  <= selected;
            code      <= trimming ? trim_code : stored;
            half      <= trimming ? trim_half : usable;
        end else if (!ena_sel || hold != 3'd0) begin
            // a wake, then its wait: the code stands and the switches are closed from the first
            // edge, and done rises at the end of the wait
            ena_sel   <= 1'b1;
            hold      <= ena_sel ? hold - 3'd1 : WAKE_WAIT;
            pair_sel  <= selected;
            code      <= trimming ? trim_code : stored;
            half      <= trimming ? trim_half : usable;
            connect   <= trimming || usable;
            done      <= ena_sel && hold == 3'd1 && (trimming || usable);
        end else if (trimming) begin
            // with ena low this is a load before the power-up search has ended, so it sleeps at once
            cycle     <= LAST_CYCLE;
            searching <= 1'b0;
            paused    <= 1'b0;
            powered   <= 1'b1;
            both      <= 1'b0;
            trial     <= 5'b0;
            code      <= trim_code;
            half      <= trim_half;
            done      <= awake;
            connect   <= awake;
            ena_sel   <= awake;
            pair_sel  <= selected;
        end else if (cycle < SIGN_CYCLE - 4'd1) begin
            // the power-up search runs on the pair selected at reset release
            cycle <= cycle + 4'd1;
            if (!released)
                pair_sel <= selected;
        end else if (cycle == SIGN_CYCLE - 4'd1) begin
            cycle     <= SIGN_CYCLE;
            searching <= 1'b1;
        end else if (paused) begin
            // the second cycle of a long trial: no strobe while the output settles
            cycle     <= cycle + 4'd1;
            paused    <= 1'b0;
            searching <= 1'b1;
        end else if (searching) begin
            cycle <= cycle + 4'd1;
            if (!trial[0]) begin
                // the sign at code 0, or a magnitude bit, decided: apply the next trial
                if (trial == 5'b0)
                    code <= {cmp, 5'b10000};
                else
                    code[4:0] <= (keep ? code[4:0] : code[4:0] & ~trial) | next_trial;
                trial <= next_trial;
                if ((next_trial & LONG_TRIALS) != 5'b0) begin
                    searching <= 1'b0;
                    paused    <= 1'b1;
                end
            end else begin
                // A power-up search with ena low ends straight into sleep. A requested
                // search cannot end with ena low, since the sleep cuts it first.
                kept[pair_sel]    <= found;
                valid[pair_sel]   <= 1'b1;
                kept_fd[pair_sel] <= fd_sel;
                powered           <= 1'b1;
                ena_sel           <= awake;
                searching         <= 1'b0;
                trial             <= 5'b0;
                if (both) begin
                    // pair 1 next, after a wait cycle for the step at the OTA input
                    both     <= 1'b0;
                    cycle    <= SIGN_CYCLE - 4'd1;
                    pair_sel <= 1'b1;
                    code     <= 6'b0;
                end else if (selected == pair_sel) begin
                    code    <= found;
                    half    <= 1'b1;
                    done    <= awake;
                    connect <= awake;
                end else begin
                    // the pair changed during the search: the other pair's kept code, if any
                    pair_sel <= selected;
                    code     <= stored;
                    half     <= usable;
                    done     <= usable && awake;
                    connect  <= usable && awake;
                end
            end
        end else if (accept) begin
            // A change of mode waits one cycle before the sign compare, for the
            // second output stage to turn on or off.
            if (fd_sync[1] == fd_sel) begin
                cycle     <= SIGN_CYCLE;
                searching <= 1'b1;
            end else begin
                cycle     <= SIGN_CYCLE - 4'd1;
            end
            code      <= 6'b0;
            half      <= 1'b0;
            done      <= 1'b0;
            connect   <= 1'b0;
            pair_sel  <= 1'b0;
            both      <= 1'b1;
        end else if (selected != pair_sel) begin
            // a change of pair applies that pair's code at once, or holds done low
            // until a cal_req if the pair has none
            pair_sel <= selected;
            code     <= stored;
            half     <= usable;
            done     <= usable;
            connect  <= usable;
        end

    // The search flag only changes just after a rising edge, while ~clk is
    // already low, so the product cannot glitch. A long trial's first cycle has
    // the flag low, so it has no strobe.
    assign strobe = searching & ~clk;

endmodule
