`timescale 1ns / 1ps

module rx_ctrl_tb;

    localparam logic [10:0] RESET_STATE = {5'd16, 1'b0, 3'd0, 1'b0, 1'b0};
    localparam realtime HALF_PERIOD = 10.0;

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

    logic [10:0] expected;
    int          failures = 0;
    int          comparisons = 0;
    bit          covered [512];
    bit          watching = 0;
    realtime     last_edge = -1.0;

    // reference decode
    function automatic logic [10:0] decode(input logic test_mode, input logic [4:0] code,
                                           input logic [2:0] zero_code);
        logic       zero_on;
        logic [2:0] zero;
        logic       tap_on;
        logic       inject;
        if (test_mode) begin
            zero_on = 1'b0;
            zero    = 3'd0;
            tap_on  = 1'b1;
            inject  = ~zero_code[0];
        end else begin
            zero_on = |zero_code;
            zero    = zero_code;
            tap_on  = 1'b0;
            inject  = 1'b0;
        end
        return {code, zero_on, zero, tap_on, inject};
    endfunction

    function automatic string fields(input logic [10:0] value);
        return $sformatf("trim %b zon %b z %b tap %b inj %b",
                         value[10:6], value[5], value[4:2], value[1], value[0]);
    endfunction

    function automatic string pins(input logic [8:0] code);
        return $sformatf("TEST %b TRIM %0d ZSEL %0d", code[8], code[7:3], code[2:0]);
    endfunction

    task automatic compare(input string step);
        comparisons++;
        if (state !== expected) begin
            failures++;
            $display("FAIL at %t, %s: got %s, expected %s", $realtime, step, fields(state),
                     fields(expected));
        end
    endtask

    task automatic drive(input logic [8:0] levels);
        {test, trim_pin, zsel} = levels;
    endtask

    // the register loads at the rising edge, or holds its reset value
    task automatic rising_edge;
        @(posedge clk);
        expected = rst_n ? decode(test, trim_pin, zsel) : RESET_STATE;
        #1;
    endtask

    always #(HALF_PERIOD) clk = ~clk;

    // outputs move only on a rising clock edge or a reset
    always @(posedge clk or negedge rst_n) last_edge = $realtime;

    always @(state)
        if (watching && $realtime != last_edge) begin
            failures++;
            $display("FAIL at %t: outputs changed to %s away from a clock edge or reset",
                     $realtime, fields(state));
        end

    initial begin
        $timeformat(-9, 1, " ns", 0);
        #1ms;
        $fatal(1, "rx_ctrl_tb did not finish within its simulated time");
    end

    initial begin
        int code;
        int count;

        clk = 1'b0;
        rst_n = 1'b1;
        drive(9'h1ff);

        // asynchronous reset with the clock low
        #5 rst_n = 1'b0;
        expected = RESET_STATE;
        #1 compare("reset asserted between edges");
        watching = 1;

        // reset holds against the clock
        for (count = 0; count < 4; count++) begin
            @(negedge clk) #2 drive(9'h1ff ^ (9'h0a5 << count));
            rising_edge();
            compare($sformatf("clock edge %0d in reset", count));
        end

        // release between edges, the next edge loads
        @(negedge clk) #3 rst_n = 1'b1;
        #1 compare("reset released between edges");
        drive(9'h155);
        rising_edge();
        compare("first edge after reset");

        // every pin combination, in an order that moves many pins at once; the pins take the
        // complement of their code in the high phase and the code in the low phase, and must
        // not reach the outputs before the next rising edge
        for (count = 0; count < 512; count++) begin
            code = (count * 167 + 89) % 512;
            #2 drive(~code[8:0]);
            #2 compare({"held with the pins at the complement of ", pins(code)});
            @(negedge clk) #2 compare({"held past the falling edge ahead of ", pins(code)});
            drive(code[8:0]);
            #2 compare({"held with the pins at ", pins(code)});
            rising_edge();
            covered[code] = 1;
            compare({"loaded from ", pins(code)});

            // asynchronous reset in the high phase, held against an edge
            if (count == 300) begin
                #2 rst_n = 1'b0;
                expected = RESET_STATE;
                #1 compare("reset asserted in the high phase");
                rising_edge();
                compare("edge in a reset taken mid-run");
                #2 rst_n = 1'b1;
                #1 compare("reset released in the high phase");
            end
        end

        // asynchronous reset in the low phase
        #2 drive(9'h1fe);
        rising_edge();
        compare("last code");
        @(negedge clk) #4 rst_n = 1'b0;
        expected = RESET_STATE;
        #1 compare("reset asserted in the low phase");
        watching = 0;

        count = 0;
        foreach (covered[index])
            count += covered[index];
        $display("%0d comparisons, %0d pin combinations after a clock edge", comparisons, count);
        $display("failures = %0d", failures);
        $display("checked = %0d", count);
        $finish;
    end

endmodule
