// Self-checking bench for sar_logic around a behavioural bit loop
`timescale 1ns / 1ps

module sar_logic_tb;

    localparam real PERIOD = 200.0;
    localparam real SETTLE = 0.05;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       rdy = 1'b0;
    logic       cmp = 1'b0;
    logic       smp;
    logic       conv;
    logic [8:0] dacp;
    logic [8:0] dacn;
    logic [9:0] dout;
    logic       valid;

    sar_logic dut (.*);

    int failures = 0;
    int codes_checked = 0;
    bit checked [1024];

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // Clock
    always #(PERIOD / 2) clk = ~clk;

    // Analog model
    // Input and residue are in LSB, with code c centred on c - 511.5. Each
    // decision goes out on cmp 0.6 ns before rdy, rdy rises 3 ns after the
    // latch clock, and the latch holds for the starved delay or until conv
    // falls, then resets 1 ns ahead of rdy falling.
    real  input_lsb = 0.0;
    real  held = 0.0;
    real  starved = 5.0;
    int   evaluations = 0;
    bit   decisions [10];

    always @(negedge smp) held = input_lsb;

    function automatic real residue();
        real value = held;
        for (int k = 0; k < 9; k++)
            value += real'(2 ** k) * (real'(dacn[k]) - real'(dacp[k]));
        return value;
    endfunction

    function automatic int ideal_code(input real sample);
        int code = $rtoi($floor(sample + 512.0));
        return code < 0 ? 0 : (code > 1023 ? 1023 : code);
    endfunction

    // Expected state
    int   edge_index = 0;
    bit   converting = 0;
    bit   expect_valid = 0;
    bit   sweeping = 0;
    logic [9:0] dout_before;
    logic       valid_before;

    task automatic check_after_rise(input int count);
        logic [8:0] want_p = '0;
        logic [8:0] want_n = '0;
        for (int i = 9; i >= 10 - count && i >= 1; i--) begin
            want_p[i - 1] = decisions[i];
            want_n[i - 1] = ~decisions[i];
        end
        if (count < 10) begin
            check(dacp == want_p && dacn == want_n,
                  $sformatf("DAC after decision %0d is %b/%b, expected %b/%b",
                            count, dacp, dacn, want_p, want_n));
        end else begin
            check(dacp == '0 && dacn == '0, "DAC not cleared at the tenth rdy");
            check(!conv, "conv still high after the tenth rdy");
            check(smp, "smp not tracking after the tenth rdy");
            check(dout == dout_before && valid == valid_before,
                  "dout or valid loaded on the tenth rdy's rising edge");
        end
    endtask

    task automatic check_after_fall();
        int want = ideal_code(held);
        check(dout == 10'(want), $sformatf("code %0d, expected %0d", dout, want));
        check(valid == expect_valid, $sformatf("valid %0b, expected %0b for code %0d",
                                               valid, expect_valid, want));
        if (sweeping && expect_valid && !checked[want]) begin
            checked[want] = 1'b1;
            codes_checked++;
        end
        converting = 1'b0;
    endtask

    initial begin : analog
        bit decision;
        forever begin
            @(posedge conv);
            evaluations = 0;
            dout_before = dout;
            valid_before = valid;
            #1.5;
            while (conv) begin
                decision = residue() > 0.0;
                #2.4;
                if (!conv) break;
                cmp = decision;
                #0.6;
                if (!conv) begin
                    cmp = 1'b0;
                    break;
                end
                rdy = 1'b1;
                evaluations++;
                decisions[10 - evaluations] = decision;
                #(SETTLE);
                check_after_rise(evaluations);
                for (real held_for = SETTLE; held_for < starved && conv; held_for += 0.1)
                    #0.1;
                #1.0;
                rdy = 1'b0;
                #(SETTLE);
                cmp = 1'b0;
                if (evaluations == 10) check_after_fall();
                if (evaluations > 10) begin
                    check(0, "eleventh evaluation");
                    break;
                end
                #0.25;
            end
            if (en) check(evaluations == 10, $sformatf("%0d evaluations in a conversion", evaluations));
        end
    end

    // Clock edges
    // The first edge after en rises is E1. The RTL has no setup window, so en
    // rising inside the 2 ns before an edge still makes that edge E1.
    always @(posedge clk) begin
        if (en) begin
            edge_index++;
            if (edge_index == 1) begin
                #(SETTLE);
                check(smp && !conv, "smp not tracking after E1");
                check(dacp == '0 && dacn == '0, "DAC not clear at E1");
            end else if (converting) begin
                expect_valid = 1'b0;
                #(SETTLE);
                check(conv, "overrun edge restarted the conversion");
            end else begin
                converting = 1'b1;
                expect_valid = edge_index >= 3;
                #(SETTLE);
                check(conv && !smp, "conversion did not start");
            end
        end
    end

    // Power-down
    int gated_edges = 0;

    always @(posedge dut.gclk) if (!en) gated_edges++;

    always @(negedge en) begin
        edge_index = 0;
        converting = 1'b0;
        #(SETTLE);
        check(!smp && !conv && dacp == '0 && dacn == '0 && !valid && dout == '0,
              "outputs not cleared at once by en low");
    end

    always @(posedge smp) begin
        #0.001;
        check(dacp == '0 && dacn == '0, "smp rose with the DAC set");
    end

    // Scenarios
    function automatic real centre(input int code);
        return real'(code) - 511.5;
    endfunction

    int seed = 20240;

    function automatic int next_code();
        seed = (seed * 1103515245 + 12345) & 32'h7fff_ffff;
        return (seed >> 8) % 1024;
    endfunction

    task automatic wake(input real offset, input string name);
        // offset is from the next rising clk edge; negative means before it
        @(negedge clk);
        #(PERIOD / 2 + offset);
        en = 1'b1;
        $display("wake %s at %0.1f ns", name, $realtime);
    endtask

    task automatic convert_random(input int count);
        repeat (count) begin
            @(negedge clk);
            input_lsb = centre(next_code());
        end
    endtask

    task automatic sleep_mid_conversion();
        @(posedge clk);
        #40.0;
        check(conv, "no conversion to abort");
        en = 1'b0;
        gated_edges = 0;
        repeat (3) begin
            @(posedge clk);
            #(SETTLE);
            check(!smp && !conv && dacp == '0 && dacn == '0, "outputs moved in power-down");
        end
        check(gated_edges == 0, $sformatf("%0d gated clock edges in power-down", gated_edges));
    endtask

    initial begin : scenarios
        realtime slow_start;
        #50.0;
        check(!smp && !conv && !valid && dacp == '0 && dacn == '0, "outputs not clear at start");

        // en 2 ns ahead of E1, then every code
        input_lsb = centre(700);
        wake(-2.0, "2 ns before an edge");
        @(negedge clk);
        @(negedge clk);
        sweeping = 1'b1;
        for (int code = 0; code < 1024; code++) begin
            input_lsb = centre(code);
            @(negedge clk);
        end
        @(posedge clk);
        wait (!converting);
        sweeping = 1'b0;

        // Overrun: one conversion outlasts the clk period
        @(negedge clk);
        input_lsb = centre(345);
        starved = 25.0;
        @(posedge clk);
        slow_start = $realtime;
        begin
            @(negedge conv);
            starved = 5.0;
            check($realtime - slow_start > PERIOD, "slow conversion did not outlast the period");
        end
        convert_random(4);

        // Power-down mid-conversion, then en just after an edge
        sleep_mid_conversion();
        wake(0.5, "just after an edge");
        convert_random(6);

        // Power-down while tracking, then en inside the setup window
        @(posedge clk);
        wait (!converting);
        #20.0;
        en = 1'b0;
        repeat (2) @(posedge clk);
        wake(-1.0, "inside the setup window");
        convert_random(6);

        // Power-down mid-conversion again, then en 2 ns ahead
        sleep_mid_conversion();
        wake(-2.0, "2 ns before an edge");
        convert_random(6);
        @(posedge clk);
        wait (!converting);

        $display("failures = %0d", failures);
        $display("codes_checked = %0d", codes_checked);
        $finish;
    end

    // Watchdog
    initial begin
        #(PERIOD * 1300);
        check(0, "bench did not finish");
        $display("failures = %0d", failures);
        $display("codes_checked = %0d", codes_checked);
        $finish;
    end

endmodule
