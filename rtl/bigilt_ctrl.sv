// Trims the bank code at power-up by counting po_div against ref_div, then hands the PO to key.
`timescale 1ns / 1ps

module bigilt_ctrl #(
    parameter int N = 1900,      // window, ref_div cycles
    parameter int WAIT = 1500,   // ref_div cycles before the first trial
    parameter int SETTLE = 16,   // ref_div cycles from a code to its window
    parameter int OFFSET = 0     // half-counts that f0 is trimmed above f1
) (
    input  logic       en,
    input  logic       bias_ok,
    input  logic       ref_ok,
    input  logic       key,
    input  logic [2:0] pwr,
    input  logic       ref_div,
    input  logic       po_div,
    output logic [6:0] code,
    output logic       ready,
    output logic       error,
    output logic       po_on,
    output logic       inj_on,
    output logic       po_ps_on,
    output logic       ref_ps_on,
    output logic [2:0] pwr_held
);

    // Both-edge counts reach 2.5 N with po_div at 1.25 times ref_div.
    localparam int COUNT_WIDTH = $clog2(5 * N / 2 + 16);
    localparam int LONGEST = (WAIT > N) ? ((WAIT > SETTLE) ? WAIT : SETTLE) : ((N > SETTLE) ? N : SETTLE);
    localparam int TIMER_WIDTH = $clog2(LONGEST + 1);
    localparam int QUIET = 4;    // ref_div cycles both counters must stay stopped before the read
    localparam int DRAIN = 16;   // ref_div cycles from the window's end to the read, at most

    // Legitimate counts lie within 0.85 to 1.16 of 2N, 3230 to 4408 at N = 1900. The calibration
    // model counts 3298 to 4382 for any code at any corner with the coil within 5%.
    localparam int COUNT_MIN = (170 * N + 99) / 100;
    localparam int COUNT_MAX = 232 * N / 100;

    // The search aims OFFSET half-counts (0.5 MHz each) above 2N, to take up the shift of f0
    // between calibration and transmit.
    localparam logic [COUNT_WIDTH-1:0] TARGET = 2 * N + OFFSET;
    localparam logic [TIMER_WIDTH-1:0] WAIT_LOAD = WAIT - 1;
    localparam logic [TIMER_WIDTH-1:0] SETTLE_LOAD = SETTLE - 1;
    localparam logic [TIMER_WIDTH-1:0] WINDOW_LOAD = N - 1;
    localparam logic [TIMER_WIDTH-1:0] DRAIN_LOAD = DRAIN - 1;
    localparam logic [COUNT_WIDTH-1:0] LOWEST = COUNT_MIN;
    localparam logic [COUNT_WIDTH-1:0] HIGHEST = COUNT_MAX;

    localparam logic [2:0] WAITING = 3'd0;
    localparam logic [2:0] SETTLING = 3'd1;
    localparam logic [2:0] COUNTING = 3'd2;
    localparam logic [2:0] DRAINING = 3'd3;
    localparam logic [2:0] NEXT = 3'd4;
    localparam logic [2:0] FINISHING = 3'd5;
    localparam logic [2:0] DONE = 3'd6;
    localparam logic [2:0] COMPARING = 3'd7;

    logic [2:0] state;

    // RESET
    // Reset follows the bias as well as en, because vdd can ramp with en already high. It also
    // waits for the reference's amplitude, so that no early ref_div edge from a prescaler without
    // input reaches the flops.
    logic power_n;
    logic [1:0] reset_sync;
    logic reset_n;

    assign power_n = en & bias_ok & ref_ok;
    assign reset_n = reset_sync[1];

    always_ff @(posedge ref_div or negedge power_n) begin
        if (!power_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    // EDGE COUNTERS
    logic window;
    logic [COUNT_WIDTH-1:0] rise_count, fall_count;
    logic rise_running, fall_running;

    bigilt_edge_counter #(.WIDTH(COUNT_WIDTH), .FALLING(1'b0)) rise_counter (
        .po_div(po_div),
        .reset_n(reset_n),
        .window(window),
        .count(rise_count),
        .running(rise_running)
    );

    bigilt_edge_counter #(.WIDTH(COUNT_WIDTH), .FALLING(1'b1)) fall_counter (
        .po_div(po_div),
        .reset_n(reset_n),
        .window(window),
        .count(fall_count),
        .running(fall_running)
    );

    // READ BACK
    logic [1:0] rise_seen, fall_seen;
    logic [COUNT_WIDTH-1:0] total, last_total, measured;

    always_ff @(posedge ref_div or negedge reset_n) begin
        if (!reset_n) begin
            rise_seen <= 2'b00;
            fall_seen <= 2'b00;
        end else if (state != DONE) begin
            rise_seen <= {rise_seen[0], rise_running};
            fall_seen <= {fall_seen[0], fall_running};
        end
    end

    assign total = rise_count + fall_count;

    // The window's count is registered on every edge, because the add, the subtract and the
    // decision missed the 4 ns clock in one cycle. The counts stand still for four quiet cycles
    // before the decision, so it is up to date by then.
    always_ff @(posedge ref_div or negedge reset_n) begin
        if (!reset_n)
            measured <= '0;
        else if (state != DONE)
            measured <= total - last_total;
    end

    // SEARCH
    logic [TIMER_WIDTH-1:0] timer;
    logic [2:0] quiet;
    logic [2:0] bit_index;
    logic [6:0] kept_code, trial, nearer;
    logic [COUNT_WIDTH-1:0] kept_count, rejected_count;
    logic have_kept, have_rejected, zero_trial, rejected_nearer;
    logic [6:0] code_out;
    logic [2:0] pwr_out;
    logic ready_out, error_out, po_cal, po_ps;
    logic drained, failing;

    assign trial = kept_code | (7'd1 << bit_index);

    // A po_div that stops inside a window leaves its counter's synchroniser high, so the drain is
    // bounded as well as the count.
    assign drained = !rise_seen[1] && !fall_seen[1] && quiet == QUIET - 1;
    assign failing = drained ? (measured < LOWEST || measured > HIGHEST) : timer == 0;

    // Nearer of c and c + 1 to the target; a tie keeps c. The comparison is registered in its own
    // state, because with the +1 after it the path missed the 4 ns clock at the slow corner.
    logic [COUNT_WIDTH:0] kept_error, rejected_error;
    assign kept_error = (kept_count > TARGET) ? kept_count - TARGET : TARGET - kept_count;
    assign rejected_error = (rejected_count > TARGET) ? rejected_count - TARGET : TARGET - rejected_count;
    assign nearer = rejected_nearer ? kept_code + 7'd1 : kept_code;

    always_ff @(posedge ref_div or negedge reset_n) begin
        if (!reset_n) begin
            state <= WAITING;
            timer <= WAIT_LOAD;
            quiet <= '0;
            window <= 1'b0;
            last_total <= '0;
            bit_index <= 3'd6;
            kept_code <= '0;
            kept_count <= '0;
            rejected_count <= '0;
            have_kept <= 1'b0;
            have_rejected <= 1'b0;
            zero_trial <= 1'b0;
            rejected_nearer <= 1'b0;
            code_out <= '0;
            pwr_out <= '0;
            ready_out <= 1'b0;
            error_out <= 1'b0;
            po_cal <= 1'b0;
            po_ps <= 1'b0;
        end else begin
            case (state)
                WAITING: begin
                    // pwr is taken once, on the edge that turns the PO on, because its pairs move
                    // f0 by several MHz and a later change would undo the trim.
                    if (!po_cal)
                        pwr_out <= pwr;
                    po_cal <= 1'b1;
                    po_ps <= 1'b1;
                    if (timer == 0) begin
                        code_out <= trial;
                        timer <= SETTLE_LOAD;
                        state <= SETTLING;
                    end else
                        timer <= timer - 1'b1;
                end

                SETTLING: begin
                    if (timer == 0) begin
                        window <= 1'b1;
                        timer <= WINDOW_LOAD;
                        state <= COUNTING;
                    end else
                        timer <= timer - 1'b1;
                end

                COUNTING: begin
                    if (timer == 0) begin
                        window <= 1'b0;
                        quiet <= '0;
                        timer <= DRAIN_LOAD;
                        state <= DRAINING;
                    end else
                        timer <= timer - 1'b1;
                end

                DRAINING: begin
                    timer <= timer - 1'b1;
                    if (rise_seen[1] || fall_seen[1])
                        quiet <= '0;
                    else if (quiet != QUIET - 1)
                        quiet <= quiet + 1'b1;

                    if (failing) begin
                        error_out <= 1'b1;
                        po_cal <= 1'b0;
                        po_ps <= 1'b0;
                        state <= DONE;
                    end else if (drained) begin
                        last_total <= total;
                        if (zero_trial) begin
                            kept_count <= measured;
                            have_kept <= 1'b1;
                            state <= COMPARING;
                        end else begin
                            if (measured > TARGET) begin
                                kept_code <= trial;
                                kept_count <= measured;
                                have_kept <= 1'b1;
                            end else begin
                                rejected_count <= measured;
                                have_rejected <= 1'b1;
                            end
                            if (bit_index == 0)
                                state <= COMPARING;
                            else begin
                                bit_index <= bit_index - 1'b1;
                                state <= NEXT;
                            end
                        end
                    end
                end

                COMPARING: begin
                    rejected_nearer <= rejected_error < kept_error;
                    state <= FINISHING;
                end

                NEXT: begin
                    code_out <= trial;
                    timer <= SETTLE_LOAD;
                    state <= SETTLING;
                end

                FINISHING: begin
                    // Code 0 gets its own window only when every bit was rejected.
                    if (have_rejected && !have_kept) begin
                        zero_trial <= 1'b1;
                        code_out <= '0;
                        timer <= SETTLE_LOAD;
                        state <= SETTLING;
                    end else begin
                        code_out <= have_rejected ? nearer : kept_code;
                        ready_out <= 1'b1;
                        po_ps <= 1'b0;
                        state <= DONE;
                    end
                end

                // ref_div stops once ready or error is high, and its last edges must change nothing.
                default: ;
            endcase
        end
    end

    // OUTPUTS
    assign code = code_out;
    assign ready = ready_out;
    assign error = error_out;
    assign pwr_held = pwr_out;
    assign po_ps_on = po_ps;
    assign po_on = ready_out ? key : po_cal;
    assign inj_on = ready_out & key;
    assign ref_ps_on = en & ref_ok & ~ready_out & ~error_out;

endmodule
