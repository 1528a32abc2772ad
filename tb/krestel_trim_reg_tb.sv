`timescale 1ns / 1ps

module krestel_trim_reg_tb;

    localparam int HALF_PERIOD = 50;
    localparam int RANDOM_CYCLES = 5000;
    localparam int REPORT_LIMIT = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       we = 1'b0;
    logic       lock = 1'b0;
    logic [9:0] wdata = '0;
    logic [4:0] tc;
    logic [4:0] r1;
    logic       locked;

    krestel_trim_reg dut (
        .clk(clk),
        .rst_n(rst_n),
        .we(we),
        .lock(lock),
        .wdata(wdata),
        .tc(tc),
        .r1(r1),
        .locked(locked)
    );

    always #HALF_PERIOD clk = ~clk;

    // reference model
    logic [4:0] model_tc;
    logic [4:0] model_r1;
    logic       model_open;

    int checks = 0;
    int failures = 0;
    int landed = 0;
    int ignored = 0;
    int joint = 0;
    int resets = 0;
    integer seed = 1729;

    task automatic model_reset;
        model_tc = 5'd16;
        model_r1 = 5'd16;
        model_open = 1'b1;
    endtask

    // the write is judged on the state before the edge, so a lock in the same cycle comes after it
    task automatic model_clock(input logic write, input logic lock_request, input logic [9:0] data);
        if (write && model_open) begin
            model_tc = data[9:5];
            model_r1 = data[4:0];
            landed++;
            if (lock_request)
                joint++;
        end else if (write) begin
            ignored++;
        end
        if (lock_request)
            model_open = 1'b0;
    endtask

    // comparison
    task automatic check_field(input string where, input string name, input logic [4:0] actual,
                               input logic [4:0] expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("mismatch at %0d ns (%s): %s = %b, expected %b", $time, where, name, actual, expected);
        end
    endtask

    task automatic check(input string where);
        check_field(where, "tc", tc, model_tc);
        check_field(where, "r1", r1, model_r1);
        check_field(where, "locked", {4'b0, locked}, {4'b0, !model_open});
    endtask

    task automatic check_literal(input string where, input logic [4:0] tc_expected, input logic [4:0] r1_expected,
                                 input logic locked_expected);
        check_field(where, "tc", tc, tc_expected);
        check_field(where, "r1", r1, r1_expected);
        check_field(where, "locked", {4'b0, locked}, {4'b0, locked_expected});
    endtask

    // stimulus
    // inputs change half a period before the edge that samples them
    task automatic cycle(input logic write, input logic lock_request, input logic [9:0] data, input string where);
        @(negedge clk);
        we = write;
        lock = lock_request;
        wdata = data;
        #1 check(where);
        @(posedge clk);
        model_clock(write, lock_request, data);
        #1 check(where);
    endtask

    // reset is asserted and released in the low phase and held across one edge with we and lock high
    task automatic reset_pulse(input logic [9:0] data, input string where);
        @(negedge clk);
        #10 rst_n = 1'b0;
        model_reset();
        resets++;
        #1 check(where);
        we = 1'b1;
        lock = 1'b1;
        wdata = data;
        @(posedge clk);
        #1 check(where);
        @(negedge clk);
        we = 1'b0;
        lock = 1'b0;
        #10 rst_n = 1'b1;
        #1 check(where);
    endtask

    task automatic random_cycles(input int count);
        logic [9:0] data;
        logic [15:0] roll;
        for (int n = 0; n < count; n++) begin
            roll = $random(seed);
            data = $random(seed);
            if (roll[15:8] == 8'd0)
                reset_pulse(data, "random reset");
            else
                cycle(roll[0], roll[7:1] == 7'd0, data, "random");
        end
    endtask

    // cycle limit
    initial begin
        repeat (10 * RANDOM_CYCLES) @(posedge clk);
        $display("error: bench did not finish within %0d cycles", 10 * RANDOM_CYCLES);
        $fatal(1);
    end

    initial begin
        model_reset();

        // power-up reset with the clock running and a write and lock requested
        we = 1'b1;
        lock = 1'b1;
        wdata = 10'h3ff;
        repeat (3) @(posedge clk);
        #1 check_literal("power-up reset", 5'd16, 5'd16, 1'b0);
        @(negedge clk);
        we = 1'b0;
        lock = 1'b0;
        #10 rst_n = 1'b1;
        #1 check_literal("reset released", 5'd16, 5'd16, 1'b0);

        // writes and field order
        cycle(1'b0, 1'b0, 10'h3ff, "idle");
        for (int position = 0; position < 10; position++)
            cycle(1'b1, 1'b0, 10'b1 << position, "walking one");
        cycle(1'b1, 1'b0, {5'd3, 5'd28}, "write 3/28");
        check_literal("write 3/28", 5'd3, 5'd28, 1'b0);
        cycle(1'b0, 1'b0, 10'h155, "hold without we");
        cycle(1'b1, 1'b0, 10'h000, "write zeros");
        cycle(1'b1, 1'b0, 10'h3ff, "write ones");
        cycle(1'b1, 1'b0, {5'd21, 5'd10}, "write 21/10");

        // lock, then writes are ignored
        cycle(1'b0, 1'b1, 10'h2aa, "lock");
        check_literal("lock", 5'd21, 5'd10, 1'b1);
        cycle(1'b1, 1'b0, 10'h000, "write after lock");
        cycle(1'b1, 1'b0, 10'h3ff, "write after lock");
        cycle(1'b1, 1'b1, 10'h155, "write and lock while locked");
        cycle(1'b0, 1'b0, 10'h000, "idle while locked");
        check_literal("write after lock", 5'd21, 5'd10, 1'b1);

        // reset clears the lock
        reset_pulse(10'h0f0, "reset while locked");
        check_literal("reset while locked", 5'd16, 5'd16, 1'b0);
        cycle(1'b1, 1'b0, {5'd31, 5'd0}, "write after reset");
        check_literal("write after reset", 5'd31, 5'd0, 1'b0);

        // we and lock at the same edge: the write lands and the lock follows
        cycle(1'b1, 1'b1, {5'd9, 5'd22}, "write with lock");
        check_literal("write with lock", 5'd9, 5'd22, 1'b1);
        cycle(1'b1, 1'b0, {5'd1, 5'd2}, "write after write with lock");
        check_literal("write after write with lock", 5'd9, 5'd22, 1'b1);
        reset_pulse(10'h000, "reset after write with lock");

        landed = 0;
        ignored = 0;
        joint = 0;
        resets = 0;
        random_cycles(RANDOM_CYCLES);

        // coverage of the random part
        if (landed == 0 || ignored == 0 || joint == 0 || resets < 3) begin
            failures++;
            $display("error: weak coverage, %0d writes landed, %0d ignored, %0d with lock, %0d resets",
                     landed, ignored, joint, resets);
        end

        $display("writes landed %0d, ignored %0d, with lock %0d, resets %0d", landed, ignored, joint, resets);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
