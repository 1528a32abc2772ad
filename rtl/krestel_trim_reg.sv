module krestel_trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic       lock,
    input  logic [9:0] wdata,
    output logic [4:0] tc,
    output logic [4:0] r1,
    output logic       locked
);

    localparam logic [4:0] CENTRED = 5'd16;

    // A write in the same cycle as lock still lands, and the lock holds from the next edge on.
    // This lets a host write the final codes and lock them in one cycle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tc     <= CENTRED;
            r1     <= CENTRED;
            locked <= 1'b0;
        end else begin
            if (we && !locked) begin
                tc <= wdata[9:5];
                r1 <= wdata[4:0];
            end
            if (lock)
                locked <= 1'b1;
        end
    end

endmodule
