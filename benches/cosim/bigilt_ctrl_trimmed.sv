// The controller as it stands after a trim, holding the code given by +code=N.
`timescale 1ns / 1ps

module bigilt_ctrl_trimmed (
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

    bigilt_ctrl controller (.*);

    int trimmed;

    // Wait for en, bias_ok and ref_ok to reach the controller, because d_cosim starts every input
    // low and that low would reset any register set before it.
    initial begin
        if (!$value$plusargs("code=%d", trimmed) || trimmed < 0 || trimmed > 127) begin
            $display("trimmed start: no code in 0 to 127 given");
            $finish;
        end
        wait (en === 1'b1 && bias_ok === 1'b1 && ref_ok === 1'b1);
        controller.reset_sync = 2'b11;
        controller.state = controller.DONE;
        controller.code_out = trimmed[6:0];
        controller.kept_code = trimmed[6:0];
        controller.pwr_out = pwr;
        controller.po_cal = 1'b1;
        controller.po_ps = 1'b0;
        controller.window = 1'b0;
        controller.error_out = 1'b0;
        controller.ready_out = 1'b1;
        $display("trimmed start: code %0d at %0t, pwr %0d", trimmed, $time, pwr);
    end

endmodule
