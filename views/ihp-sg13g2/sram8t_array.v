// sram8t_array, ihp-sg13g2, written by frieze_tile.views.verilog from designs/ihp-sg13g2.toml and signoff/sram8t_sg13g2.limits.toml
`timescale 1ns/1ps

// Behavioural model of ROWS by COLS live bitcells and the precharge of their read bitlines.
// Every time is taken where the signals cross half the supply. The rules:
//   Every cell stores X until it is first written.
//   While WWL[r] is high, every cell of row r takes the value on its column's WBL.
//   A cell whose WBL and WBLB are not complementary while its WWL is high stores X.
//   A row whose WWL pulse is shorter than WRITE_PULSE_NS stores X in every cell.
//   A row whose WWL is unknown stores X in every cell.
//   RBL is precharged to 1 while PRE_N is low and every RWL is low.
//   RBL is X while PRE_N is low and any RWL is high.
//   While RWL[r] is high and PRE_N is high, a cell of row r that stores 0 discharges its RBL
//   to 0, and a cell that stores 1 leaves RBL as it is.
//   Only the precharge and the read stacks drive RBL, so it is Z from the fall of a read's RWL
//   until the next precharge, but where a read of a stored 0 pulls it to 0.
//   RBL is X after a precharge shorter than PRECHARGE_MIN_NS. The precharge is the time for
//   which PRE_N was low with every RWL low before PRE_N rose.
//   RBL is X for a read whose RWL rises more than RWL_WAIT_MAX_NS after PRE_N rose.
//   RBL is X for a read of a row whose WWL is high while its RWL is high, or fell less than
//   WRITE_TO_READ_NS before its RWL rose.
//   RBL stays X from power-up, from any of these reads and from an unknown PRE_N until the
//   next precharge of at least PRECHARGE_MIN_NS.
// VDD and VSS carry no logic.
module sram8t_array #(
    parameter ROWS = 16,
    parameter COLS = 16,
    parameter real WRITE_PULSE_NS = 2.0,
    parameter real WRITE_TO_READ_NS = 2.0,
    parameter real PRECHARGE_MIN_NS = 2.0,
    parameter real RWL_WAIT_MAX_NS = 45.0
) (
    input [ROWS-1:0] WWL,
    input [ROWS-1:0] RWL,
    inout [COLS-1:0] WBL,
    inout [COLS-1:0] WBLB,
    output [COLS-1:0] RBL,
    input PRE_N,
    inout VDD,
    inout VSS
);
    // Two times are equal when they agree to half the 1 ps resolution, so that a rule holds
    // at its limit exactly.
    localparam real HALF_PS = 0.0005;
    localparam real NEVER = -1.0e9;

    reg [COLS-1:0] data [0:ROWS-1];
    reg [COLS-1:0] held;
    reg [COLS-1:0] pulled;
    reg spoiled;
    reg floating;
    reg charging;
    real charge_from;
    real release_at;
    real rise [0:ROWS-1];
    real fall [0:ROWS-1];
    reg [ROWS-1:0] wwl_was;
    reg [ROWS-1:0] rwl_was;
    reg pre_was;
    real now;
    integer r;

    function shorter(input real span, input real limit);
        shorter = span < limit - HALF_PS;
    endfunction

    function later(input real span, input real limit);
        later = span > limit + HALF_PS;
    endfunction

    function [COLS-1:0] floated(input [COLS-1:0] low);
        integer c;
        for (c = 0; c < COLS; c = c + 1)
            floated[c] = low[c] === 1'b1 ? 1'b0 : low[c] === 1'b0 ? 1'bz : 1'bx;
    endfunction

    function [COLS-1:0] written(input [COLS-1:0] wbl, input [COLS-1:0] wblb);
        integer c;
        for (c = 0; c < COLS; c = c + 1)
            written[c] = (wbl[c] ^ wblb[c]) === 1'b1 ? wbl[c] : 1'bx;
    endfunction

    initial begin
        for (r = 0; r < ROWS; r = r + 1) begin
            data[r] = {COLS{1'bx}};
            rise[r] = NEVER;
            fall[r] = NEVER;
        end
        held = {COLS{1'bx}};
        spoiled = 1'b1;
        floating = 1'b0;
        charging = 1'b0;
        charge_from = NEVER;
        release_at = NEVER;
        wwl_was = {ROWS{1'bx}};
        rwl_was = {ROWS{1'bx}};
        pre_was = 1'bx;
    end

    always @(WWL or RWL or WBL or WBLB or PRE_N) begin
        now = $realtime;

        // write port
        for (r = 0; r < ROWS; r = r + 1) begin
            if (WWL[r] !== wwl_was[r]) begin
                if (WWL[r] === 1'b1)
                    rise[r] = now;
                else if (wwl_was[r] === 1'b1 && WWL[r] === 1'b0) begin
                    fall[r] = now;
                    if (shorter(now - rise[r], WRITE_PULSE_NS))
                        data[r] = {COLS{1'bx}};
                end
                if (RWL[r] === 1'b1)
                    spoiled = 1'b1;
            end
            if (WWL[r] === 1'b1)
                data[r] = written(WBL, WBLB);
            else if (WWL[r] !== 1'b0)
                data[r] = {COLS{1'bx}};
        end

        // end of a precharge
        if (pre_was === 1'b0 && PRE_N === 1'b1) begin
            spoiled = !charging || shorter(now - charge_from, PRECHARGE_MIN_NS);
            held = {COLS{1'b1}};
            release_at = now;
        end
        if (PRE_N !== 1'b0 && PRE_N !== 1'b1)
            spoiled = 1'b1;
        if (PRE_N !== 1'b1)
            floating = 1'b0;
        if (PRE_N === 1'b0 && RWL === {ROWS{1'b0}}) begin
            if (!charging)
                charge_from = now;
            charging = 1'b1;
        end else
            charging = 1'b0;

        // reads
        pulled = {COLS{1'b0}};
        if (PRE_N === 1'b1)
            for (r = 0; r < ROWS; r = r + 1) begin
                if (RWL[r] === 1'b1)
                    pulled = pulled | ~data[r];
                else if (RWL[r] !== 1'b0)
                    pulled = pulled | (~data[r] & {COLS{1'bx}});
                if (RWL[r] === 1'b1 && rwl_was[r] !== 1'b1)
                    if (later(now - release_at, RWL_WAIT_MAX_NS) || WWL[r] !== 1'b0
                        || shorter(now - fall[r], WRITE_TO_READ_NS))
                        spoiled = 1'b1;
                if (RWL[r] === 1'b1)
                    held = held & data[r];
                else if (RWL[r] !== 1'b0)
                    held = held & (data[r] | {COLS{1'bx}});
                if (rwl_was[r] === 1'b1 && RWL[r] === 1'b0)
                    floating = 1'b1;
            end

        wwl_was = WWL;
        rwl_was = RWL;
        pre_was = PRE_N;
    end

    assign RBL = PRE_N === 1'b0 ? (RWL === {ROWS{1'b0}} ? {COLS{1'b1}} : {COLS{1'bx}})
                 : PRE_N !== 1'b1 || spoiled ? {COLS{1'bx}}
                 : floating ? floated(pulled) : held;
endmodule
