// Two-stage shift register and a positive-level latch for the mapping test
module shift_latch (
    input  wire clk,
    input  wire serial_in,
    input  wire gate,
    input  wire invert,
    output wire serial_out,
    output wire held_out,
    output wire rising_seen
);
    reg [1:0] stage;
    reg       held;

    always @(posedge clk)
        stage <= {stage[0], serial_in};

    // held keeps its value while gate is low, which infers a positive-level latch
    always @(*)
        if (gate)
            held = stage[1] ^ invert;

    assign serial_out  = stage[1];
    assign held_out    = held;
    assign rising_seen = stage[0] & ~stage[1];
endmodule
