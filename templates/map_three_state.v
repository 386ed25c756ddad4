// ============================================================================
// map_three_state.v   three-state buffer onto sky130_fd_sc_hd__ebufn_2
// ============================================================================

// TE_B is active low, so the enable is inverted here and the inverter is
// left for ABC to map with the rest of the logic
module \$_TBUF_ (
    input  A,
    input  E,
    output Y
);

    wire enable_low;

    \$_NOT_ invert (
        .A(E),
        .Y(enable_low)
    );

    sky130_fd_sc_hd__ebufn_2 _TECHMAP_REPLACE_ (
        .A(A),
        .TE_B(enable_low),
        .Z(Y)
    );

endmodule
