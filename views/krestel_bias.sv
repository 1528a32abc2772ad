// behavioural model for chip simulation, not for synthesis

`timescale 1ns / 1ps

module krestel_bias (
    input  real  vdd,
    input  real  vdd_su,
    input  real  vss,
    output real  iout0,
    output real  iout1,
    output real  iout2,
    output real  iout3,
    input  logic tc4,
    input  logic tc3,
    input  logic tc2,
    input  logic tc1,
    input  logic tc0,
    input  logic r14,
    input  logic r13,
    input  logic r12,
    input  logic r11,
    input  logic r10,
    input  logic ena,
    input  logic en0,
    input  logic en1,
    input  logic en2,
    input  logic en3,
    input  real  vss_su
);

    // outputs stay at zero for the rows' limits, never their aims, so that a chip simulation cannot use
    // the bias before the transistors guarantee it (startup_10us, wake_time, dip_restart, enable_on_time)
    parameter real WAKE_NS = 20000.0;
    parameter real ENABLE_NS = 5000.0;
    parameter real VDD_MIN = 1.62;

`include "krestel_bias_table.svh"

    wire [9:0] code = {tc4, tc3, tc2, tc1, tc0, r14, r13, r12, r11, r10};
    wire known = !$isunknown(code);
    wire [3:0] en = {en3, en2, en1, en0};

    // both supplies in range and ena high; an unknown ena counts as low
    wire powered = (vdd - vss >= VDD_MIN) && (vdd_su - vss_su >= VDD_MIN);
    wire running = powered && (ena === 1'b1);

    // a window restarts on every edge and counts only if no edge came after it
    integer starts = 0;
    integer settled = 0;
    always @(running) begin
        starts = starts + 1;
        if (running)
            settled <= #(WAKE_NS) starts;
    end
    wire awake = running && (settled == starts);

    integer en_starts [4];
    integer en_settled [4];
    wire [3:0] en_ready;

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : output_enable
            wire on = en[i] === 1'b1;
            initial begin
                en_starts[i] = 0;
                en_settled[i] = 0;
            end
            always @(on) begin
                en_starts[i] = en_starts[i] + 1;
                if (on)
                    en_settled[i] <= #(ENABLE_NS) en_starts[i];
            end
            assign en_ready[i] = on && (en_settled[i] == en_starts[i]);
        end
    endgenerate

    real current;
    always @* current = (awake && known) ? table_current(code) : 0.0;

    assign iout0 = en_ready[0] ? current : 0.0;
    assign iout1 = en_ready[1] ? current : 0.0;
    assign iout2 = en_ready[2] ? current : 0.0;
    assign iout3 = en_ready[3] ? current : 0.0;

endmodule
