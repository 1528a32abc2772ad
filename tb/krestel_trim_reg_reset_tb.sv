`timescale 1ns / 1ps

module krestel_trim_reg_reset_tb;

    localparam int OUTPUT_BITS = 11;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       we = 1'bx;
    logic       lock = 1'bx;
    logic [9:0] wdata = 'x;
    wire  [4:0] tc;
    wire  [4:0] r1;
    wire        locked;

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

    logic [OUTPUT_BITS-1:0] unknown = '0;
    int samples = 0;

    // an output bit counts once, however many samples find it unknown
    task automatic sample;
        logic [OUTPUT_BITS-1:0] outputs;
        outputs = {locked, r1, tc};
        for (int position = 0; position < OUTPUT_BITS; position++)
            if (outputs[position] === 1'bx || outputs[position] === 1'bz)
                unknown[position] = 1'b1;
        samples++;
    endtask

    initial begin
        // reset with the clock and every other input unknown
        #20 rst_n = 1'b0;
        #10 sample();

        // clock running in reset, data inputs still unknown
        repeat (4) begin
            #50 clk = 1'b0;
            #50 clk = 1'b1;
            #1 sample();
        end

        // we and lock must be valid once reset is released; wdata is don't-care while we is low
        #49 clk = 1'b0;
        we = 1'b0;
        lock = 1'b0;
        #20 rst_n = 1'b1;
        #1 sample();
        repeat (4) begin
            #29 clk = 1'b1;
            #1 sample();
            #49 clk = 1'b0;
            #21;
        end

        $display("outputs unknown after reset: %b (locked, r1, tc), %0d samples", unknown, samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
