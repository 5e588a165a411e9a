// Reset test for sar_logic: no output bit may be unknown after en falls or after wake
`timescale 1ns / 1ps

module sar_reset_tb;

    localparam real PERIOD = 200.0;

    logic       clk = 1'b0;
    logic       en = 1'b1;
    logic       rdy = 1'b0;
    logic       cmp = 1'b0;
    logic       smp;
    logic       conv;
    logic [8:0] dacp;
    logic [8:0] dacn;
    logic [9:0] dout;
    logic       valid;

    sar_logic dut (
        .clk  (clk),
        .en   (en),
        .rdy  (rdy),
        .cmp  (cmp),
        .smp  (smp),
        .conv (conv),
        .dacp (dacp),
        .dacn (dacn),
        .dout (dout),
        .valid(valid)
    );

    int unknown_outputs = 0;
    int samples = 0;
    int conversions = 0;
    bit watching = 1'b0;

    task automatic sample_outputs(input string when);
        logic [30:0] outputs;
        int unknown;
        outputs = {smp, conv, dacp, dacn, dout, valid};
        unknown = 0;
        for (int i = 0; i < 31; i++)
            if ($isunknown(outputs[i])) unknown++;
        if (unknown > 0)
            $display("%0d unknown output bits %s at %0.1f ns: %b", unknown, when, $realtime, outputs);
        unknown_outputs += unknown;
        samples++;
    endtask

    always #(PERIOD / 2) clk = ~clk;

    // Bit loop
    // Ten rdy pulses a conversion with a fixed pattern of decisions.
    initial begin
        forever begin
            @(posedge conv);
            conversions++;
            #1.5;
            for (int bit_index = 0; bit_index < 10 && conv === 1'b1; bit_index++) begin
                #2.4 cmp = (bit_index % 3) == 1;
                #0.6 rdy = 1'b1;
                #5.0 rdy = 1'b0;
                #0.1 cmp = 1'b0;
                #1.0;
            end
        end
    end

    // Samples
    always @(posedge clk) if (watching) begin
        #1.0 sample_outputs("after a clk edge");
    end

    always @(negedge rdy) if (watching) begin
        #0.5 sample_outputs("after rdy fell");
    end

    task automatic power_down(input real delay_after_edge);
        @(posedge clk);
        #(delay_after_edge) en = 1'b0;
        #0.5 sample_outputs("just after en fell");
        watching = 1'b1;
        repeat (3) @(posedge clk);
    endtask

    task automatic wake();
        @(negedge clk);
        #(PERIOD / 2 - 3.0) en = 1'b1;
        repeat (6) @(posedge clk);
    endtask

    initial begin
        // Power-up with every flop unknown, then the first power-down
        #30.0 en = 1'b0;
        #0.5 sample_outputs("just after en fell");
        watching = 1'b1;
        repeat (3) @(posedge clk);

        wake();
        power_down(40.0);
        wake();
        power_down(150.0);
        wake();

        if (conversions == 0 || samples < 20) begin
            $display("reset test incomplete: %0d conversions, %0d samples", conversions, samples);
        end else begin
            $display("reset test: %0d samples, %0d conversions", samples, conversions);
            $display("unknown_outputs = %0d", unknown_outputs);
        end
        $finish;
    end

endmodule
