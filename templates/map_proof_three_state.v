// ============================================================================
// map_proof_three_state.v   released bus as undefined, for the proof only
// ============================================================================

// SAT has no model of a three-state buffer. A released output is read as x
// and compared with ===, so the enables must agree as well as the data.
(* techmap_celltype = "$tribuf" *)
module proof_word_buffer #(
    parameter WIDTH = 1
) (
    input  [WIDTH-1:0] A,
    input              EN,
    output [WIDTH-1:0] Y
);

    assign Y = EN ? A : {WIDTH{1'bx}};

endmodule

(* techmap_celltype = "$_TBUF_" *)
module proof_bit_buffer (
    input  A,
    input  E,
    output Y
);

    assign Y = E ? A : 1'bx;

endmodule
