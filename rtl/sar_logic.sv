// SAR register and conversion control. A rising clk edge starts a conversion
// by toggling `start`, and the tenth rdy ends it by copying `start` into
// `finish`, so conv is the XOR of two flops and no self-resetting pulse sets
// its width. Each rdy stores cmp into the bit that a one-hot token points at
// and into the DAC drive below it, and dout and valid load on the tenth rdy's
// falling edge. en low clears everything until the first gated clk edge.

module sar_logic (
    input  logic       clk,
    input  logic       en,
    input  logic       rdy,
    input  logic       cmp,
    output logic       smp,
    output logic       conv,
    output logic [8:0] dacp,
    output logic [8:0] dacn,
    output logic [9:0] dout,
    output logic       valid
);

    // Clock gate
    logic gate_open;
    logic gclk;

    always_latch
        if (!clk) gate_open = en;

    assign gclk = clk & gate_open;

    // Reset release
    // One stage is enough here, because the gate latch has already sampled en
    // with clk low and en has a 2 ns setup to clk.
    logic run;

    always_ff @(posedge gclk or negedge en)
        if (!en) run <= 1'b0;
        else     run <= 1'b1;

    // Conversion start and quality
    // An edge that finds a conversion running is ignored and marks that code
    // not valid, and primed discards the conversion sampled at E2.
    logic start;
    logic finish;
    logic primed;
    logic quality;
    logic busy;

    assign busy = start ^ finish;

    always_ff @(posedge gclk or negedge run)
        if (!run) begin
            start   <= 1'b0;
            primed  <= 1'b0;
            quality <= 1'b0;
        end else begin
            start   <= ~finish;
            primed  <= 1'b1;
            quality <= busy ? 1'b0 : primed;
        end

    // Bit loop
    // The DAC drives are flops of their own rather than gates on the bits and
    // the token. A gate would see the bit and the token change on the same
    // rdy edge and could pulse the wrong side of the array.
    // Every flop clears to 0, so token[9] is kept inverted in ring[9]. A
    // simulator that starts its flops at 0 with en already low then matches
    // the cleared state, which it would not reach without an edge on run.
    logic [9:0] ring;
    logic [9:0] token;
    logic [9:0] bits;
    logic [8:0] drive_p;
    logic [8:0] drive_n;
    logic       last;
    logic       code_ok;

    assign token = {~ring[9], ring[8:0]};

    always_ff @(posedge rdy or negedge run)
        if (!run) begin
            ring    <= '0;
            bits    <= '0;
            drive_p <= '0;
            drive_n <= '0;
            last    <= 1'b0;
            finish  <= 1'b0;
            code_ok <= 1'b0;
        end else begin
            ring  <= {~token[0], token[9:1]};
            last  <= token[0];

            for (int i = 0; i < 10; i++)
                if (token[i]) bits[i] <= cmp;

            for (int k = 0; k < 9; k++)
                if (token[k + 1]) begin
                    drive_p[k] <= cmp;
                    drive_n[k] <= ~cmp;
                end else if (token[0]) begin
                    drive_p[k] <= 1'b0;
                    drive_n[k] <= 1'b0;
                end

            if (token[0]) begin
                finish  <= start;
                code_ok <= quality;
            end
        end

    // Code output
    always_ff @(negedge rdy or negedge run)
        if (!run) begin
            dout  <= '0;
            valid <= 1'b0;
        end else if (last) begin
            dout  <= bits;
            valid <= code_ok;
        end

    // Outputs
    // smp waits for every DAC drive to fall, so the array is clear before the
    // sampler turns on.
    assign dacp = drive_p;
    assign dacn = drive_n;
    assign conv = run & busy;
    assign smp  = run & ~busy & ~|{drive_p, drive_n};

endmodule
