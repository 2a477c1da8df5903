// sram8t_array_13x9, sky130A, written by frieze_tile.views.verilog
`timescale 1ns/1ps

module sram8t_array_13x9 (
    input [12:0] WWL,
    input [12:0] RWL,
    inout [8:0] WBL,
    inout [8:0] WBLB,
    output [8:0] RBL,
    input PRE_N,
    inout VDD,
    inout VSS
);
    sram8t_array #(.ROWS(13), .COLS(9)) core (
        .WWL(WWL), .RWL(RWL), .WBL(WBL), .WBLB(WBLB), .RBL(RBL), .PRE_N(PRE_N), .VDD(VDD), .VSS(VSS)
    );
endmodule
