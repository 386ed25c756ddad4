// ============================================================================
// bus_driver.v   four-bit bus driver, written for the mapping check
// ============================================================================
module bus_driver (
    input  wire [3:0] first,
    input  wire [3:0] second,
    input  wire       select,
    input  wire [3:0] mask,
    input  wire       strobe,
    input  wire       drive,
    input  wire       grant,
    output wire [3:0] bus
);

    // Mux and NAND stage
    wire [3:0] chosen = select ? second : first;
    wire [3:0] staged = ~(chosen & mask & {4{strobe}});

    // Bus, driven while drive and grant are both high
    assign bus = (drive & grant) ? staged : 4'bz;

endmodule
