`timescale 1ns/1ps
module tb;

    reg a = 1'b0;
    wire y;
    integer i, pulses;
    realtime rise, width;

    oc_pshrink_1 dut (.A(a), .Y(y));

    always @(posedge y) begin
        pulses = pulses + 1;
        rise = $realtime;
    end

    always @(negedge y)
        width = $realtime - rise;

    // The kit's models carry zero delays, so the delay gates take theirs from an SDF file.
`ifdef KIT
    initial $sdf_annotate("kit_delays.sdf", dut);
`endif

    // Four input pulses of 2.5 ns every 10 ns, as the one-hot outputs give.
    initial begin
        #5;
        for (i = 0; i < 4; i = i + 1) begin
            pulses = 0;
            width = 0.0;
            a = 1'b1;
            #2.5 $display("rise %0d pulses %0d width %0.3f", i, pulses, width);
            pulses = 0;
            a = 1'b0;
            #7.5 $display("fall %0d pulses %0d", i, pulses);
        end
        $finish;
    end

endmodule
