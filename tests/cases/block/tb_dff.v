`timescale 1ns/1ps
module tb;

    reg clk = 1'b0;
    reg d = 1'b0;
    wire q;
    reg [7:0] pattern = 8'b1011_0010;
    integer i;

    oc_tspc_dff_1 dut (.D(d), .CLK(clk), .Q(q));

    always #1.25 clk = ~clk;

    // D changes at a falling edge and Q is read at the next one, after the capture.
    initial begin
        @(negedge clk) d = pattern[0];
        for (i = 1; i <= 8; i = i + 1)
            @(negedge clk) begin
                $display("cycle %0d D %b Q %b", i - 1, d, q);
                if (i < 8)
                    d = pattern[i];
            end
        $finish;
    end

endmodule
