// sram8t_array_12x8, ihp-sg13g2, written by frieze_tile.views.verilog
`timescale 1ns/1ps

module sram8t_array_12x8 (
    input [11:0] WWL,
    input [11:0] RWL,
    inout [7:0] WBL,
    inout [7:0] WBLB,
    output [7:0] RBL,
    input PRE_N,
    inout VDD,
    inout VSS
);
    sram8t_array #(.ROWS(12), .COLS(8)) core (
        .WWL(WWL), .RWL(RWL), .WBL(WBL), .WBLB(WBLB), .RBL(RBL), .PRE_N(PRE_N), .VDD(VDD), .VSS(VSS)
    );
endmodule
