`timescale 1ns/1ps

// Offset search and sequencer for the Hunvelt sensor. After reset it waits four
// clock cycles for the analog side to settle, takes the sign at code 0, then
// resolves the five magnitude bits MSB first and applies the final code with the
// half-step unit on, for the sensing pair selected at reset release. A cal_req
// searches both pairs, pair 0 first, and each pair keeps its own code, which is
// applied whenever that pair is selected. The output mode fd is taken only when
// reset is released and when a cal_req is accepted; trim_load overrides the code
// from pins.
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
    output logic [5:0] code,
    output logic       half,
    output logic       strobe,
    output logic       done,
    output logic       fd_sel,
    output logic       pair_sel
);

    localparam logic [3:0] SIGN_CYCLE = 4'd5;
    localparam logic [3:0] LAST_CYCLE = 4'd11;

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
    logic       released;
    logic       accept;
    logic       trimming;
    logic [3:0] cycle;
    logic       searching;
    logic [4:0] trial;
    logic       keep;
    logic       request_edge;
    logic       idle;
    logic       selected;
    logic       both;
    logic [5:0] kept [2];
    logic [1:0] valid;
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
        end else begin
            request_sync <= {request_sync[0], cal_req};
            request_seen <= request_sync[1];
            idle_sync    <= {idle_sync[0], idle};
            trim_sync    <= {trim_sync[0], trim_load};
            fd_sync      <= {fd_sync[0], fd};
            pair_sync    <= {pair_sync[0], pair};
        end

    // The idle flag is delayed as much as cal_req, so a request is judged by the
    // state in which the pin was sampled. A request raised in the last two search
    // cycles would otherwise leave the synchroniser after the search and start a
    // second one. Idle, not done, because a pair with no code yet holds done low
    // and must still take a request.
    assign idle         = cycle >= SIGN_CYCLE && !searching;
    assign trimming     = trim_sync[1];
    assign request_edge = request_sync[1] && !request_seen && idle_sync[1];
    assign keep         = (cmp == code[5]);
    assign selected     = pair_sync[1];

    // the sequencer takes a request only when idle and not overridden
    assign accept = !trimming && idle && request_edge;

    // the code that the last magnitude trial leaves
    assign found = {code[5], keep ? code[4:0] : code[4:0] & ~trial};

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

    // sequence and search
    always_ff @(posedge clk or negedge core_rst_n)
        if (!core_rst_n) begin
            cycle     <= RESET_CYCLE;
            searching <= 1'b0;
            trial     <= 5'b0;
            code      <= 6'b0;
            half      <= 1'b0;
            done      <= 1'b0;
            pair_sel  <= 1'b0;
            both      <= 1'b0;
            kept[0]   <= 6'b0;
            kept[1]   <= 6'b0;
            valid     <= 2'b00;
        end else if (trimming) begin
            cycle     <= LAST_CYCLE;
            searching <= 1'b0;
            both      <= 1'b0;
            trial     <= 5'b0;
            code      <= trim_code;
            half      <= trim_half;
            done      <= 1'b1;
            pair_sel  <= selected;
        end else if (cycle < SIGN_CYCLE - 4'd1) begin
            // the power-up search runs on the pair selected at reset release
            cycle <= cycle + 4'd1;
            if (!released)
                pair_sel <= selected;
        end else if (cycle == SIGN_CYCLE - 4'd1) begin
            cycle     <= SIGN_CYCLE;
            searching <= 1'b1;
        end else if (searching) begin
            cycle <= cycle + 4'd1;
            if (cycle == SIGN_CYCLE) begin
                code  <= {cmp, 5'b10000};
                trial <= 5'b10000;
            end else if (!trial[0]) begin
                code[4:0] <= (keep ? code[4:0] : code[4:0] & ~trial) | (trial >> 1);
                trial     <= trial >> 1;
            end else begin
                kept[pair_sel]  <= found;
                valid[pair_sel] <= 1'b1;
                searching       <= 1'b0;
                trial           <= 5'b0;
                if (both) begin
                    // pair 1 next, after a wait cycle for the step at the OTA input
                    both     <= 1'b0;
                    cycle    <= SIGN_CYCLE - 4'd1;
                    pair_sel <= 1'b1;
                    code     <= 6'b0;
                end else if (selected == pair_sel) begin
                    code <= found;
                    half <= 1'b1;
                    done <= 1'b1;
                end else begin
                    // the pair changed during the search
                    pair_sel <= selected;
                    code     <= valid[selected] ? kept[selected] : 6'b0;
                    half     <= valid[selected];
                    done     <= valid[selected];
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
            pair_sel  <= 1'b0;
            both      <= 1'b1;
        end else if (selected != pair_sel) begin
            // a change of pair applies that pair's code at once, or holds done low
            // until a cal_req if the pair has none
            pair_sel <= selected;
            code     <= valid[selected] ? kept[selected] : 6'b0;
            half     <= valid[selected];
            done     <= valid[selected];
        end

    // The search flag only changes just after a rising edge, while ~clk is
    // already low, so the product cannot glitch.
    assign strobe = searching & ~clk;

endmodule
