`timescale 1ns / 1ps

module krestel_bias_model_tb;

    real vdd = 0.0;
    real vss = 0.0;
    real iout0, iout1, iout2, iout3;
    logic [4:0] tc = 5'd16;
    logic [4:0] r1 = 5'd16;
    logic ena = 1'b1;
    logic [3:0] en = 4'b1111;

    krestel_bias dut (
        .vdd(vdd), .vdd_su(vdd), .vss(vss), .iout0(iout0), .iout1(iout1), .iout2(iout2), .iout3(iout3),
        .tc4(tc[4]), .tc3(tc[3]), .tc2(tc[2]), .tc1(tc[1]), .tc0(tc[0]),
        .r14(r1[4]), .r13(r1[3]), .r12(r1[2]), .r11(r1[1]), .r10(r1[0]),
        .ena(ena), .en0(en[0]), .en1(en[1]), .en2(en[2]), .en3(en[3]), .vss_su(vss)
    );

    // an unknown code prints as 32
    task automatic probe(input string name);
        $display("check %s %0d %0d %0d %e %e %e %e", name, $time, $isunknown(tc) ? 32 : tc,
                 $isunknown(r1) ? 32 : r1, iout0, iout1, iout2, iout3);
    endtask

    // supply from its level to a target at 0.18 V/us (the 10 us ramp's slope), in 10 ns steps
    task automatic ramp(input real target);
        while (vdd < target - 1e-9 || vdd > target + 1e-9) begin
            #10;
            if (vdd < target)
                vdd = (vdd + 0.0018 > target) ? target : vdd + 0.0018;
            else
                vdd = (vdd - 0.0018 < target) ? target : vdd - 0.0018;
        end
    endtask

    // from the present moment: just inside and just past a window
    task automatic window(input string name, input real length_ns);
        #(length_ns - 50);
        probe({name, "_inside"});
        #100;
        probe({name, "_after"});
    endtask

    integer i, j;
    logic [4:0] extremes [3] = '{5'd0, 5'd16, 5'd31};

    initial begin
        // power-up: 0 to 1.8 V in 10 us, 1.62 V crossed at 9 us
        #100 probe("unpowered");
        while (vdd < 1.62) begin
            #10 vdd = vdd + 0.0018;
        end
        probe("powerup_crossing");
        window("powerup", 20000);
        ramp(1.8);
        #5000 probe("running");

        // standby and wake
        ena = 1'b0;
        #1 probe("ena_fall");
        #10000 probe("standby");
        ena = 1'b1;
        window("wake", 20000);

        // a 20 ns ena pulse
        #5000 ena = 1'b0;
        #20 ena = 1'b1;
        window("pulse", 20000);

        // each output enable
        for (i = 0; i < 4; i = i + 1) begin
            #5000 en[i] = 1'b0;
            #1 probe($sformatf("en%0d_fall", i));
            #5000 en[i] = 1'b1;
            window($sformatf("en%0d", i), 5000);
        end

        // code changes at the extremes and the centre
        for (i = 0; i < 3; i = i + 1)
            for (j = 0; j < 3; j = j + 1) begin
                #2000 tc = extremes[i];
                r1 = extremes[j];
                #1 probe($sformatf("code_%0d_%0d", extremes[i], extremes[j]));
            end
        #2000 tc = 5'd16;
        r1 = 5'd16;
        tc[0] = 1'bx;
        #1 probe("unknown_code");
        tc[0] = 1'b0;
        #1 probe("known_code");

        // a dip to 0.8 V for 20 us, back at the ramp's slope
        #5000 ramp(0.8);
        #1 probe("dip_low");
        #20000 while (vdd < 1.62) begin
            #10 vdd = vdd + 0.0018;
        end
        window("dip", 20000);
        $finish;
    end

endmodule
