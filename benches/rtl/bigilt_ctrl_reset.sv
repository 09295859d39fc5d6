// Counts the controller's output bits left unknown by reset, every flop starting unknown.
`timescale 1ns / 1ps

module bigilt_ctrl_reset;

    localparam int CASES = 6;
    localparam int OUTPUTS = 16;

    // Cases: en, bias_ok or ref_ok low, each with the clocks still or running
    logic [CASES-1:0] en = 'x;
    logic [CASES-1:0] bias_ok = 'x;
    logic [CASES-1:0] ref_ok = 'x;
    logic [CASES-1:0] clocks_run = '0;
    logic key = 1'bx;
    logic [2:0] pwr = 3'bxxx;
    logic clock = 1'b0;
    logic [OUTPUTS-1:0] outputs [CASES];

    always #8.4 clock = ~clock;

    for (genvar index = 0; index < CASES; index++) begin : dut
        logic [6:0] code;
        logic [2:0] pwr_held;
        logic ready, error, po_on, inj_on, po_ps_on, ref_ps_on;

        bigilt_ctrl ctrl (
            .en(en[index]),
            .bias_ok(bias_ok[index]),
            .ref_ok(ref_ok[index]),
            .key(key),
            .pwr(pwr),
            .ref_div(clocks_run[index] ? clock : 1'b0),
            .po_div(clocks_run[index] ? ~clock : 1'b0),
            .code(code),
            .ready(ready),
            .error(error),
            .po_on(po_on),
            .inj_on(inj_on),
            .po_ps_on(po_ps_on),
            .ref_ps_on(ref_ps_on),
            .pwr_held(pwr_held)
        );

        assign outputs[index] = {code, ready, error, po_on, inj_on, po_ps_on, ref_ps_on, pwr_held};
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

    // With en low, bias_ok and ref_ok stay unknown, because no output may depend on them then.
    initial begin
        names = '{"en_low", "bias_ok_low", "ref_ok_low", "en_low_clocked", "bias_ok_low_clocked",
                  "ref_ok_low_clocked"};
        #5;
        en = 6'b110110;
        bias_ok = 6'b10x10x;
        ref_ok = 6'b01x01x;
        clocks_run = 6'b111000;
        #200;
        for (int index = 0; index < CASES; index++)
            $display("reset case %s: outputs %b, unknown bits = %0d", names[index], outputs[index],
                     unknown_bits(outputs[index]));
        $display("reset cases = %0d", CASES);
        $finish;
    end

endmodule
