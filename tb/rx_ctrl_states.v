`timescale 1ns / 1ps

module rx_ctrl_states;

    reg        test;
    reg  [4:0] trim_pin;
    reg  [2:0] zsel;
    reg        clk;
    reg        rst_n;
    wire [4:0] trim;
    wire       zon;
    wire [2:0] z;
    wire       tap;
    wire       inj;

    reg  [10:0] expected;
    integer     code;
    integer     failures;
    integer     checked;
    integer     reset_unknown;
    reg         prev_test;
    reg  [4:0]  prev_trim;
    reg  [2:0]  prev_zsel;

    rx_ctrl dut (
        .TEST(test), .TRIM(trim_pin), .ZSEL(zsel), .CLK(clk), .RST_N(rst_n),
        .trim(trim), .zon(zon), .z(z), .tap(tap), .inj(inj)
    );

    wire [10:0] state = {trim, zon, z, tap, inj};

    function [10:0] reference(input t, input [4:0] tr, input [2:0] zs);
        if (t)
            reference = {tr, 1'b0, 3'd0, 1'b1, ~zs[0]};
        else
            reference = {tr, |zs, zs, 1'b0, 1'b0};
    endfunction

    task clock;
        begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
        end
    endtask

    initial begin
        failures = 0;
        checked = 0;
        clk = 1'b0;
        test = 1'bx;
        trim_pin = 5'bx;
        zsel = 3'bx;

        // reset with the pins still unknown
        rst_n = 1'b0;
        #3;
        reset_unknown = 0;
        for (code = 0; code < 11; code = code + 1)
            if (state[code] === 1'bx || state[code] === 1'bz)
                reset_unknown = reset_unknown + 1;
        if (state !== 11'b10000_0_000_0_0) begin
            $display("reset state %b, expected 10000_0_000_0_0", state);
            failures = failures + 1;
        end
        $display("state reset trim=%b zon=%b z=%b tap=%b inj=%b", trim, zon, z, tap, inj);

        // reset holds against a clock
        test = 1'b1;
        trim_pin = 5'd3;
        zsel = 3'd6;
        clock;
        if (state !== 11'b10000_0_000_0_0)
            failures = failures + 1;
        #2 rst_n = 1'b1;

        // every pin combination
        for (code = 0; code < 512; code = code + 1) begin
            {test, trim_pin, zsel} = code[8:0];
            expected = reference(code[8], code[7:3], code[2:0]);
            #1;
            if (code > 0 && state !== reference(prev_test, prev_trim, prev_zsel)) begin
                $display("output changed before the clock at code %0d", code);
                failures = failures + 1;
            end
            clock;
            checked = checked + 1;
            if (state !== expected) begin
                $display("code %0d: got %b, expected %b", code, state, expected);
                failures = failures + 1;
            end
            $display("state test=%b trim_in=%0d zsel=%0d trim=%b zon=%b z=%b tap=%b inj=%b",
                     test, trim_pin, zsel, trim, zon, z, tap, inj);
            prev_test = test;
            prev_trim = trim_pin;
            prev_zsel = zsel;
        end

        // asynchronous reset in the middle of a clock period
        #2 rst_n = 1'b0;
        #1;
        if (state !== 11'b10000_0_000_0_0) begin
            $display("asynchronous reset failed, state %b", state);
            failures = failures + 1;
        end

        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", reset_unknown);
        $finish;
    end

endmodule
