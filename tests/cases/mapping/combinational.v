// ============================================================================
// combinational.v   mux and NAND stage without a three-state output
// ============================================================================
module mux_nand (
    input  wire [3:0] first,
    input  wire [3:0] second,
    input  wire       select,
    input  wire [3:0] mask,
    input  wire       strobe,
    output wire [3:0] result
);

    wire [3:0] chosen = select ? second : first;

    assign result = ~(chosen & mask & {4{strobe}});

endmodule
