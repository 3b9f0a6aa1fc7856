`timescale 1ns / 1ps

module rx_ctrl (
    input  logic       TEST,
    input  logic [4:0] TRIM,
    input  logic [2:0] ZSEL,
    input  logic       CLK,
    input  logic       RST_N,
    output logic [4:0] trim,
    output logic       zon,
    output logic [2:0] z,
    output logic       tap,
    output logic       inj
);

    // decode ahead of the flops, so every output is a flop output and
    // a code change reaches all switches on the same edge
    logic       zon_next;
    logic [2:0] z_next;
    logic       inj_next;

    assign zon_next = ~TEST & (|ZSEL);
    assign z_next   = TEST ? 3'd0 : ZSEL;
    assign inj_next = TEST & ~ZSEL[0];

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            trim <= 5'd16;
            zon  <= 1'b0;
            z    <= 3'd0;
            tap  <= 1'b0;
            inj  <= 1'b0;
        end else begin
            trim <= TRIM;
            zon  <= zon_next;
            z    <= z_next;
            tap  <= TEST;
            inj  <= inj_next;
        end
    end

endmodule
