// Counts one edge of po_div while the window enable, brought over by its own synchroniser, is high.
`timescale 1ns / 1ps

module bigilt_edge_counter #(
    parameter int WIDTH = 13,
    parameter bit FALLING = 1'b0
) (
    input  logic             po_div,
    input  logic             reset_n,
    input  logic             window,
    output logic [WIDTH-1:0] count,
    output logic             running
);

    logic edge_clock;
    logic [1:0] window_sync;

    assign edge_clock = po_div ^ FALLING;
    assign running = window_sync[1];

    // The count is never cleared, so the ref_div side takes differences and needs no clear
    // crossing into this domain.
    always_ff @(posedge edge_clock or negedge reset_n) begin
        if (!reset_n) begin
            window_sync <= 2'b00;
            count <= '0;
        end else begin
            window_sync <= {window_sync[0], window};
            if (window_sync[1])
                count <= count + 1'b1;
        end
    end

endmodule
