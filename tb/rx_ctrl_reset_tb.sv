`timescale 1ns / 1ps

module rx_ctrl_reset_tb;

    logic       test;
    logic [4:0] trim_pin;
    logic [2:0] zsel;
    logic       clk;
    logic       rst_n;
    logic [4:0] trim;
    logic       zon;
    logic [2:0] z;
    logic       tap;
    logic       inj;

    rx_ctrl dut (
        .TEST(test), .TRIM(trim_pin), .ZSEL(zsel), .CLK(clk), .RST_N(rst_n),
        .trim(trim), .zon(zon), .z(z), .tap(tap), .inj(inj)
    );

    wire [10:0] state = {trim, zon, z, tap, inj};

    int unknown = 0;
    int checks = 0;

    task automatic count_unknown(input string step);
        int bits = 0;
        for (int index = 0; index < 11; index++)
            if (state[index] === 1'bx || state[index] === 1'bz)
                bits++;
        checks++;
        unknown += bits;
        if (bits > 0)
            $display("FAIL at %t, %s: %0d unknown outputs, trim %b zon %b z %b tap %b inj %b",
                     $realtime, step, bits, trim, zon, z, tap, inj);
    endtask

    task automatic pulse_clock(input int edges, input string step);
        for (int edge_count = 0; edge_count < edges; edge_count++) begin
            #10 clk = 1'b1;
            #1 count_unknown($sformatf("%s, rising edge %0d", step, edge_count));
            #9 clk = 1'b0;
            #1 count_unknown($sformatf("%s, falling edge %0d", step, edge_count));
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        #1ms;
        $fatal(1, "rx_ctrl_reset_tb did not finish within its simulated time");
    end

    // every pin starts unknown, as at power-up; the reset is driven from x, because a level
    // present at time zero gives no negative edge
    initial begin
        #10 rst_n = 1'b0;
        #1 count_unknown("reset from power-up, every pin unknown");

        // unknown clock edges and floating pins in reset
        #5 clk = 1'b1;
        #1 count_unknown("clock rising from unknown in reset");
        #5 clk = 1'bx;
        #1 count_unknown("clock unknown in reset");
        #5 clk = 1'b0;
        pulse_clock(3, "clocked in reset, pins unknown");
        {test, trim_pin, zsel} = 'z;
        pulse_clock(3, "clocked in reset, pins floating");

        // a register that took unknown pins is cleared by the reset
        rst_n = 1'b1;
        {test, trim_pin, zsel} = 'x;
        #10 clk = 1'b1;
        #10 clk = 1'b0;
        #5 rst_n = 1'b0;
        #1 count_unknown("reset after unknown pins were loaded");
        #5 rst_n = 1'bx;
        #5 rst_n = 1'b0;
        #1 count_unknown("reset asserted again from unknown");
        pulse_clock(2, "clocked in the second reset, pins unknown");

        $display("reset_unknown = %0d", unknown);
        $display("reset_checked = %0d", checks);
        $finish;
    end

endmodule
