// Table 4.2 testbench of the oc_syncgen netlist, run once for each counter start state.
`timescale 1ns/1ps
module tb_oc_syncgen;

    localparam real PERIOD = 2.5;            // f_ref = 400 MHz
    localparam real CLK_TO_Q = 0.23;         // one-hot register, 0.227 ns rising in its model
    localparam real WIDTH_TOLERANCE = 0.002;
    localparam integer RESET_CYCLES = 4;
    localparam integer QUIET_CYCLES = RESET_CYCLES + 2;
    localparam integer PULSE_CYCLES = 32;
    localparam integer SHOWN_ERRORS = 20;

    reg clk, rst_n;
    wire s0, s1, s2, s3, s0n, s1n, s2n, s3n;
    wire [3:0] s = {s3, s2, s1, s0};
    wire [3:0] sn = {s3n, s2n, s1n, s0n};

    reg [1:0] start, state;                  // +start=C1C0, then Table 4.2 from it
    reg judging, pulsed;
    integer cycle, errors, quiet_judged, pulse_judged, i;
    integer rises [0:3];
    integer falls [0:3];
    integer copy_falls [0:3];
    real rise_at [0:3];
    real fall_at [0:3];
    real lead, width, t_high, t_low, cycle_start;
    string rule;

    oc_syncgen dut (
        .clk(clk), .rst_n(rst_n),
        .s0(s0), .s1(s1), .s2(s2), .s3(s3),
        .s0n(s0n), .s1n(s1n), .s2n(s2n), .s3n(s3n)
    );

    // TABLE 4.2
    function automatic [1:0] next_state(input [1:0] c);
        case (c)
            2'b00: next_state = 2'b01;
            2'b01: next_state = 2'b10;
            2'b10: next_state = 2'b11;
            default: next_state = 2'b00;
        endcase
    endfunction

    function automatic integer phase(input [1:0] c);
        case (c)
            2'b00: phase = 0;
            2'b01: phase = 1;
            2'b10: phase = 2;
            default: phase = 3;
        endcase
    endfunction

    task automatic fail(input string text);
        errors = errors + 1;
        if (errors <= SHOWN_ERRORS)
            $display("error cycle %0d state %b: %s", cycle, state, text);
    endtask

    // CLOCK
    // The first rising edge is at one period.
    initial begin
        clk = 1'b0;
        #(PERIOD / 2);
        forever #(PERIOD / 2) clk = ~clk;
    end

    // EDGE COUNTS
    genvar k;
    generate
        for (k = 0; k < 4; k = k + 1) begin : count
            always @(posedge s[k]) begin
                rises[k] = rises[k] + 1;
                rise_at[k] = $realtime;
            end
            always @(negedge s[k]) begin
                falls[k] = falls[k] + 1;
                fall_at[k] = $realtime;
            end
            always @(negedge sn[k])
                copy_falls[k] = copy_falls[k] + 1;
        end
    endgenerate

    always @(s or sn)
        if (judging && ^{s, sn} === 1'bx)
            fail($sformatf("x or z on s %b, sn %b at %0.3f ns", s, sn, $realtime));

    // SAMPLES
    task automatic sample(input high);
        reg want;
        begin
            for (i = 0; i < 4; i = i + 1) begin
                want = high && pulsed && i == phase(state);
                if (s[i] !== want)
                    fail($sformatf("s%0d is %b %0.3f ns into the cycle, %s wants %b",
                                   i, s[i], $realtime - cycle_start, rule, want));
                if (sn[i] !== !want)
                    fail($sformatf("s%0dn is %b %0.3f ns into the cycle, %s wants %b",
                                   i, sn[i], $realtime - cycle_start, rule, !want));
            end
        end
    endtask

    task automatic judge_edges;
        integer want;
        begin
            for (i = 0; i < 4; i = i + 1) begin
                want = (pulsed && i == phase(state)) ? 1 : 0;
                if (rises[i] != want)
                    fail($sformatf("s%0d rose %0d times, %s wants %0d", i, rises[i], rule, want));
                else if (want == 1 && (falls[i] != 1 || fall_at[i] <= rise_at[i]))
                    fail($sformatf("s%0d rose %0.3f ns into the cycle and did not fall in it",
                                   i, rise_at[i] - cycle_start));
                else if (want == 1 && (fall_at[i] - rise_at[i] < width - WIDTH_TOLERANCE
                                       || fall_at[i] - rise_at[i] > width + WIDTH_TOLERANCE))
                    fail($sformatf("s%0d pulse is %0.3f ns wide, the model's WIDTH is %0.3f",
                                   i, fall_at[i] - rise_at[i], width));
                if (copy_falls[i] != rises[i])
                    fail($sformatf("s%0dn fell %0d times and s%0d rose %0d times",
                                   i, copy_falls[i], i, rises[i]));
            end
        end
    endtask

    // RUN
    initial begin
        errors = 0;
        quiet_judged = 0;
        pulse_judged = 0;
        cycle = 0;
        judging = 1'b0;
        state = 2'bxx;
        rst_n = 1'b0;

        if (!$value$plusargs("start=%b", start) || ^start === 1'bx) begin
            fail("no start state: give +start=00, 01, 10 or 11");
            $display("summary start=%b quiet=0 pulsed=0 errors=%0d", start, errors);
            $finish;
        end

        // The deposit waits for #0, so that the divider model's own initial value is set first.
        #0;
        dut.u_c0.int_IQ = start[0];
        dut.u_c1.int_IQ = start[1];
        state = start;

        // mid-pulse, and halfway from the pulse's end to the next edge
        lead = dut.u_s0.LEAD;
        width = dut.u_s0.WIDTH;
        t_high = CLK_TO_Q + lead + width / 2;
        t_low = (CLK_TO_Q + lead + width + PERIOD) / 2;
        if (CLK_TO_Q + lead + width >= PERIOD)
            fail($sformatf("LEAD %0.3f and WIDTH %0.3f leave no quiet part of the cycle",
                           lead, width));

        // Released in the middle of a cycle, away from the synchroniser's recovery and removal.
        fork
            #(RESET_CYCLES * PERIOD + PERIOD / 2) rst_n = 1'b1;
        join_none

        #(PERIOD * 0.8);
        if ({dut.c1, dut.c0} !== start)
            fail($sformatf("the counter holds %b%b, not the deposited start state",
                           dut.c1, dut.c0));

        // The shrinker model's outputs are x for LEAD + WIDTH (1.29 ns) after time 0, because
        // its path delay carries Y's first value out with the falling delay. The inverted copies
        // follow them, so judging starts at the first clock edge, one period in.
        @(posedge clk);
        judging = 1'b1;
        for (cycle = 1; cycle <= QUIET_CYCLES + PULSE_CYCLES; cycle = cycle + 1) begin
            cycle_start = $realtime;
            state = next_state(state);
            pulsed = cycle > QUIET_CYCLES;
            rule = pulsed ? "Table 4.2" : "reset";
            for (i = 0; i < 4; i = i + 1) begin
                rises[i] = 0;
                falls[i] = 0;
                copy_falls[i] = 0;
            end

            #(t_high);
            if ({dut.c1, dut.c0} !== state)
                fail($sformatf("(c1, c0) is %b%b, Table 4.2 wants %b", dut.c1, dut.c0, state));
            sample(1'b1);
            #(t_low - t_high);
            sample(1'b0);

            @(posedge clk);
            judge_edges;
            if (pulsed)
                pulse_judged = pulse_judged + 1;
            else
                quiet_judged = quiet_judged + 1;
        end

        $display("summary start=%b quiet=%0d pulsed=%0d errors=%0d",
                 start, quiet_judged, pulse_judged, errors);
        $finish;
    end

endmodule
