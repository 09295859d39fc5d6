// Counts the controller's output bits left unknown by reset, every flop starting unknown.
`timescale 1ns / 1ps

module bigilt_ctrl_reset;

    localparam int CASES = 4;
    localparam int OUTPUTS = 12;

    // Cases: en low or bias_ok low, each with the clocks still or running
    logic [CASES-1:0] en = 'x;
    logic [CASES-1:0] bias_ok = 'x;
    logic [CASES-1:0] clocks_run = '0;
    logic key = 1'bx;
    logic clock = 1'b0;
    logic [OUTPUTS-1:0] outputs [CASES];

    always #8.4 clock = ~clock;

    for (genvar index = 0; index < CASES; index++) begin : dut
        logic [6:0] code;
        logic ready, po_on, inj_on, po_ps_on, ref_ps_on;

        bigilt_ctrl ctrl (
            .en(en[index]),
            .bias_ok(bias_ok[index]),
            .key(key),
            .ref_div(clocks_run[index] ? clock : 1'b0),
            .po_div(clocks_run[index] ? ~clock : 1'b0),
            .code(code),
            .ready(ready),
            .po_on(po_on),
            .inj_on(inj_on),
            .po_ps_on(po_ps_on),
            .ref_ps_on(ref_ps_on)
        );

        assign outputs[index] = {code, ready, po_on, inj_on, po_ps_on, ref_ps_on};
    end

    function automatic int unknown_bits(logic [OUTPUTS-1:0] value);
        int count;
        count = 0;
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    string names [CASES];

    initial begin
        names = '{"en_low", "bias_ok_low", "en_low_clocked", "bias_ok_low_clocked"};
        #5;
        en = 4'b1010;
        bias_ok = 4'b0101;
        clocks_run = 4'b1100;
        #200;
        for (int index = 0; index < CASES; index++)
            $display("reset case %s: outputs %b, unknown bits = %0d", names[index], outputs[index],
                     unknown_bits(outputs[index]));
        $display("reset cases = %0d", CASES);
        $finish;
    end

endmodule
