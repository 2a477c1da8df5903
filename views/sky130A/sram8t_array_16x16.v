// sram8t_array_16x16, sky130A, written by frieze_tile.views.verilog
`timescale 1ns/1ps

module sram8t_array_16x16 (
    input [15:0] WWL,
    input [15:0] RWL,
    inout [15:0] WBL,
    inout [15:0] WBLB,
    output [15:0] RBL,
    input PRE_N,
    inout VDD,
    inout VSS
);
    sram8t_array #(.ROWS(16), .COLS(16)) core (
        .WWL(WWL), .RWL(RWL), .WBL(WBL), .WBLB(WBLB), .RBL(RBL), .PRE_N(PRE_N), .VDD(VDD), .VSS(VSS)
    );
endmodule
