// sar_logic packed into one input and one output vector for d_cosim

module sar_cosim (
    input  logic [3:0]  pins_in,
    output logic [30:0] pins_out
);

    logic [8:0] dacp;
    logic [8:0] dacn;
    logic [9:0] dout;
    logic       smp;
    logic       conv;
    logic       valid;

    sar_logic logic_core (
        .clk  (pins_in[3]),
        .en   (pins_in[2]),
        .rdy  (pins_in[1]),
        .cmp  (pins_in[0]),
        .smp  (smp),
        .conv (conv),
        .dacp (dacp),
        .dacn (dacn),
        .dout (dout),
        .valid(valid)
    );

    // d_cosim numbers the bits from the MSB, so the vector follows the
    // subcircuit's port order from its top bit down.
    assign pins_out = {smp, conv, {<<{dacp}}, {<<{dacn}}, {<<{dout}}, valid};

endmodule
