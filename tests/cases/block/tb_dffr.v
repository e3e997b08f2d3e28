`timescale 1ns/1ps
module tb;

    reg clk = 1'b0;
    reg d = 1'b1;
    reg reset_b = 1'b0;
    wire q;

    oc_tspc_dffr_1 dut (.D(d), .CLK(clk), .RESET_B(reset_b), .Q(q));

    always #1.25 clk = ~clk;

    task show(input [8*12-1:0] label);
        $display("%0s D %b RESET_B %b Q %b", label, d, reset_b, q);
    endtask

    initial begin
        // held in reset through two edges with D high
        repeat (2) @(negedge clk);
        show("reset");

        // released at a falling edge, then capturing
        reset_b = 1'b1;
        @(negedge clk) show("capture 1");
        d = 1'b0;
        @(negedge clk) show("capture 0");
        d = 1'b1;
        @(negedge clk) show("capture 1");

        // asserted while CLK is low, cleared before the next edge
        #0.6 reset_b = 1'b0;
        #0.6 show("clear low");
        @(negedge clk) show("held");

        // released, captured, then asserted while CLK is high
        reset_b = 1'b1;
        @(negedge clk) show("capture 1");
        @(posedge clk) #0.6 reset_b = 1'b0;
        #0.5 show("clear high");
        $finish;
    end

endmodule
