// Drives the controller with ref_div and po_div whose half periods the cocotb bench sets.
`timescale 1fs / 1fs

module bigilt_ctrl_bench #(
    parameter int N = 1900,
    parameter int WAIT = 1500
);

    logic en, bias_ok, ref_ok, key;
    logic [2:0] pwr;
    logic ref_div = 1'b0;
    logic po_div = 1'b0;
    logic [6:0] code;
    logic [2:0] pwr_held;
    logic ready, error, po_on, inj_on, po_ps_on, ref_ps_on;

    // Half periods and delays in fs; a zero half period holds its clock
    logic [63:0] ref_half = 0;
    logic [63:0] po_half = 0;
    logic [63:0] po_delay = 0;      // first po_div edge after the PO and its prescaler turn on
    logic [63:0] tail_half = 0;
    logic [31:0] tail_edges = 0;    // ref_div edges after ref_ps_on falls
    logic [63:0] po_last_edge = 0;
    logic [31:0] ref_rises = 0;
    logic [31:0] po_edges = 0;
    logic po_started = 1'b0;
    logic po_stopped = 1'b0;        // po_div held, as by a PO or prescaler that has stopped

    bigilt_ctrl #(.N(N), .WAIT(WAIT)) ctrl (
        .en(en),
        .bias_ok(bias_ok),
        .ref_ok(ref_ok),
        .key(key),
        .pwr(pwr),
        .ref_div(ref_div),
        .po_div(po_div),
        .code(code),
        .ready(ready),
        .error(error),
        .po_on(po_on),
        .inj_on(inj_on),
        .po_ps_on(po_ps_on),
        .ref_ps_on(ref_ps_on),
        .pwr_held(pwr_held)
    );

    // REFERENCE PRESCALER
    // A half period already started completes after ref_ps_on falls, as the divider's last stage would.
    always begin
        if (ref_ps_on === 1'b1 && ref_half != 0)
            #(ref_half) ref_div = ~ref_div;
        else if (tail_edges != 0) begin
            #(tail_half) ref_div = ~ref_div;
            tail_edges = tail_edges - 1;
        end else
            @(ref_ps_on or ref_half or tail_edges);
    end

    always @(posedge ref_div)
        ref_rises = ref_rises + 1;

    // PO PRESCALER
    always begin
        if (po_on === 1'b1 && po_ps_on === 1'b1 && po_half != 0 && !po_stopped) begin
            #(po_started ? po_half : po_delay) po_div = ~po_div;
            po_started = 1'b1;
            po_last_edge = $time;
            po_edges = po_edges + 1;
        end else begin
            po_started = 1'b0;
            @(po_on or po_ps_on or po_half or po_stopped);
        end
    end

endmodule
