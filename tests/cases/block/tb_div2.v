`timescale 1ns/1ps
module tb;

    reg clk = 1'b0;
    wire q;
    integer i;

    oc_tspc_div2_1 dut (.CLK(clk), .Q(q));

    always #1.25 clk = ~clk;

    initial begin
`ifdef KIT
        // The kit flip-flop powers up as x, so its first edge is forced to load 1 as the model does.
        force dut.q_n = 1'b1;
        @(posedge clk) #0.5 release dut.q_n;
`endif
        for (i = 0; i < 8; i = i + 1)
            @(negedge clk) $display("cycle %0d Q %b", i, q);
        $finish;
    end

endmodule
