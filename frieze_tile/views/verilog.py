import math
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

from frieze_tile.benches.access import access_limit_ns
from frieze_tile.extracted import CONFIGS
from frieze_tile.layout import write_atomic
from frieze_tile.netlist import array_ports
from frieze_tile.sizes import default_sizes_file
from frieze_tile.timing import load_timing

ROOT = Path(__file__).resolve().parent.parent.parent
MODEL = "sram8t_array"
BUSES = ("WWL", "RWL", "WBL", "WBLB", "RBL")

MODEL_TEXT = """\
// {module}, {kit}, written by frieze_tile.views.verilog from {sizes} and {limits}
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
module {module} #(
    parameter ROWS = 16,
    parameter COLS = 16,
    parameter real WRITE_PULSE_NS = {write_pulse},
    parameter real WRITE_TO_READ_NS = {write_to_read},
    parameter real PRECHARGE_MIN_NS = {precharge_min},
    parameter real RWL_WAIT_MAX_NS = {rwl_wait_max}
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
            data[r] = {{COLS{{1'bx}}}};
            rise[r] = NEVER;
            fall[r] = NEVER;
        end
        held = {{COLS{{1'bx}}}};
        spoiled = 1'b1;
        floating = 1'b0;
        charging = 1'b0;
        charge_from = NEVER;
        release_at = NEVER;
        wwl_was = {{ROWS{{1'bx}}}};
        rwl_was = {{ROWS{{1'bx}}}};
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
                        data[r] = {{COLS{{1'bx}}}};
                end
                if (RWL[r] === 1'b1)
                    spoiled = 1'b1;
            end
            if (WWL[r] === 1'b1)
                data[r] = written(WBL, WBLB);
            else if (WWL[r] !== 1'b0)
                data[r] = {{COLS{{1'bx}}}};
        end

        // end of a precharge
        if (pre_was === 1'b0 && PRE_N === 1'b1) begin
            spoiled = !charging || shorter(now - charge_from, PRECHARGE_MIN_NS);
            held = {{COLS{{1'b1}}}};
            release_at = now;
        end
        if (PRE_N !== 1'b0 && PRE_N !== 1'b1)
            spoiled = 1'b1;
        if (PRE_N !== 1'b1)
            floating = 1'b0;
        if (PRE_N === 1'b0 && RWL === {{ROWS{{1'b0}}}}) begin
            if (!charging)
                charge_from = now;
            charging = 1'b1;
        end else
            charging = 1'b0;

        // reads
        pulled = {{COLS{{1'b0}}}};
        if (PRE_N === 1'b1)
            for (r = 0; r < ROWS; r = r + 1) begin
                if (RWL[r] === 1'b1)
                    pulled = pulled | ~data[r];
                else if (RWL[r] !== 1'b0)
                    pulled = pulled | (~data[r] & {{COLS{{1'bx}}}});
                if (RWL[r] === 1'b1 && rwl_was[r] !== 1'b1)
                    if (later(now - release_at, RWL_WAIT_MAX_NS) || WWL[r] !== 1'b0
                        || shorter(now - fall[r], WRITE_TO_READ_NS))
                        spoiled = 1'b1;
                if (RWL[r] === 1'b1)
                    held = held & data[r];
                else if (RWL[r] !== 1'b0)
                    held = held & (data[r] | {{COLS{{1'bx}}}});
                if (rwl_was[r] === 1'b1 && RWL[r] === 1'b0)
                    floating = 1'b1;
            end

        wwl_was = WWL;
        rwl_was = RWL;
        pre_was = PRE_N;
    end

    assign RBL = PRE_N === 1'b0 ? (RWL === {{ROWS{{1'b0}}}} ? {{COLS{{1'b1}}}} : {{COLS{{1'bx}}}})
                 : PRE_N !== 1'b1 || spoiled ? {{COLS{{1'bx}}}}
                 : floating ? floated(pulled) : held;
endmodule
"""

WRAPPER_TEXT = """\
// {module}, {kit}, written by frieze_tile.views.verilog
`timescale 1ns/1ps

module {module} (
{ports}
);
    {model} #(.ROWS({rows}), .COLS({cols})) core (
        .WWL(WWL), .RWL(RWL), .WBL(WBL), .WBLB(WBLB), .RBL(RBL), .PRE_N(PRE_N), .VDD(VDD), .VSS(VSS)
    );
endmodule
"""

DECLARATIONS = (("input", "WWL", "rows"), ("input", "RWL", "rows"), ("inout", "WBL", "cols"),
                ("inout", "WBLB", "cols"), ("output", "RBL", "cols"), ("input", "PRE_N", None),
                ("inout", "VDD", None), ("inout", "VSS", None))


def real(value):
    return repr(float(value))


def model_text(kit_name, timing, access_ns, sizes_name, limits_name):
    return MODEL_TEXT.format(module=MODEL, kit=kit_name, sizes=sizes_name, limits=limits_name,
                             write_pulse=real(timing.write_pulse_ns), write_to_read=real(timing.write_to_read_ns),
                             precharge_min=real(timing.precharge_min_ns),
                             rwl_wait_max=real(timing.rwl_wait_max_ns(access_ns)))


def wrapper_text(kit_name, name, rows, cols):
    widths = {"rows": rows, "cols": cols}
    lines = []
    for direction, port, width in DECLARATIONS:
        bus = f" [{widths[width] - 1}:0]" if width else ""
        lines.append(f"    {direction}{bus} {port}")
    return WRAPPER_TEXT.format(module=name, kit=kit_name, ports=",\n".join(lines), model=MODEL, rows=rows, cols=cols)


def write_verilog(kit_name, arrays, out="build"):
    """The model and one wrapper for each (name, rows, columns) of arrays, in out/<kit>/verilog."""
    sizes_file = default_sizes_file(kit_name)
    timing = load_timing(sizes_file)
    access = access_limit_ns(kit_name)
    folder = Path(out) / kit_name / "verilog"
    texts = {MODEL: model_text(kit_name, timing, access, f"designs/{sizes_file.name}",
                               f"signoff/{CONFIGS[kit_name]}.limits.toml")}
    for name, rows, cols in arrays:
        texts[name] = wrapper_text(kit_name, name, rows, cols)
    for name, text in texts.items():
        write_atomic(folder / f"{name}.v", lambda tmp, text=text: open(tmp, "w").write(text))
    return [folder / f"{name}.v" for name in texts]


class Event(NamedTuple):
    """A port of the array set at time_ns: one bit (WWL[3], PRE_N) to 0, 1, "x" or "z", or a
    whole bus (WBL) to an integer or to a string of bits, most significant first."""

    time_ns: float
    port: str
    value: object


def edges(points, threshold):
    """Logic levels of a piecewise-linear wave of (time in ns, volts) points, as (time, bit): the
    level at the first point, then one entry where the wave crosses threshold. A voltage above
    threshold is 1."""
    if not points:
        raise ValueError("a wave needs at least one point")
    for k, (t, v) in enumerate(points):
        if not (math.isfinite(t) and math.isfinite(v)):
            raise ValueError(f"point {k} of the wave is not a number: ({t!r}, {v!r})")
        if k and t < points[k - 1][0]:
            raise ValueError(f"point {k} of the wave at {t} ns lies before the one at {points[k - 1][0]} ns")

    level = int(points[0][1] > threshold)
    found = [(points[0][0], level)]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if int(v1 > threshold) == level:
            continue
        # the crossing lies where the segment passes threshold, at t0 for a step
        share = (threshold - v0) / (v1 - v0) if t1 > t0 else 0.0
        level = 1 - level
        found.append((t0 + share * (t1 - t0), level))
    return found


def pwl_events(waves, threshold):
    """Events that drive each port of waves, a mapping of port to piecewise-linear points, with
    the logic levels of its wave."""
    return [Event(t, port, bit) for port, points in waves.items() for t, bit in edges(points, threshold)]


def ps(time_ns):
    return round(time_ns * 1000)


def literal(width, value, where):
    if isinstance(value, bool):
        raise ValueError(f"{where}: give 0 or 1, not {value!r}")
    if isinstance(value, int):
        if not 0 <= value < 2 ** width:
            raise ValueError(f"{where}: {value} does not fit {width} bits")
        return f"{width}'b{value:0{width}b}"
    text = str(value).lower()
    if len(text) != width or set(text) - set("01xz"):
        raise ValueError(f"{where}: {value!r} is not {width} bits of 0, 1, x and z")
    return f"{width}'b{text}"


def assignment(event, rows, cols):
    widths = {"WWL": rows, "RWL": rows, "WBL": cols, "WBLB": cols, "PRE_N": 1}
    driven = {"WBL": "drive_WBL", "WBLB": "drive_WBLB"}
    ports = set(array_ports(rows, cols)) | set(BUSES)
    if event.port not in ports or event.port.startswith(("RBL", "VDD", "VSS")):
        raise ValueError(f"{event.port} is no input of a {rows} by {cols} array")
    base, _, index = event.port.partition("[")
    width = 1 if index else widths[base]
    target = driven.get(base, base) + (f"[{index}" if index else "")
    return f"{target} = {literal(width, event.value, event.port)};"


def delay(step_ps):
    return f"#{step_ps / 1000:.3f} " if step_ps else ""


def testbench(events, sample_times, rows=16, cols=16, module=None):
    """A testbench that drives the array with events and prints RBL at each sample time.

    Every sample is taken with $strobe, after the events of its own time step, and is
    printed as a line "sample <time in ns> <RBL, most significant bit first>". Inputs start
    with every wordline low, WBL low, WBLB high and PRE_N high."""
    module = module or f"sram8t_array_{rows}x{cols}"
    lines = ["`timescale 1ns/1ps", "", "module bench;",
             f"    reg [{rows - 1}:0] WWL = {rows}'d0;",
             f"    reg [{rows - 1}:0] RWL = {rows}'d0;",
             f"    reg [{cols - 1}:0] drive_WBL = {cols}'d0;",
             f"    reg [{cols - 1}:0] drive_WBLB = {{{cols}{{1'b1}}}};",
             "    reg PRE_N = 1'b1;",
             f"    wire [{cols - 1}:0] WBL = drive_WBL;",
             f"    wire [{cols - 1}:0] WBLB = drive_WBLB;",
             f"    wire [{cols - 1}:0] RBL;",
             "    wire VDD = 1'b1;",
             "    wire VSS = 1'b0;",
             "",
             f"    {module} dut (.WWL(WWL), .RWL(RWL), .WBL(WBL), .WBLB(WBLB), .RBL(RBL), .PRE_N(PRE_N), "
             ".VDD(VDD), .VSS(VSS));",
             "", "    initial begin"]
    now = 0
    for event in sorted((Event(*e) for e in events), key=lambda e: ps(e.time_ns)):
        at = ps(event.time_ns)
        if at < 0:
            raise ValueError(f"{event.port} is set at {event.time_ns} ns, before the start")
        lines.append(f"        {delay(at - now)}{assignment(event, rows, cols)}")
        now = at
    lines += ["    end", "", "    initial begin"]
    now = 0
    for time in sorted(ps(t) for t in sample_times):
        lines.append(f'        {delay(time - now)}$strobe("sample {time / 1000:.3f} %b", RBL);')
        now = time
    last = max([ps(e[0]) for e in events] + [ps(t) for t in sample_times] + [0])
    lines += ["    end", "", f"    initial #{(last + 1000) / 1000:.3f} $finish;", "endmodule", ""]
    return "\n".join(lines)


class VerilogError(Exception):
    """A testbench that Icarus Verilog cannot compile or run."""


def simulate(sources, bench, folder):
    """Compile bench with sources in folder, run it, and return its samples as {time_ns: RBL bits},
    with times rounded to the ps."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise VerilogError(f"{tool} is not on PATH; install Icarus Verilog")
    (folder / "bench.v").write_text(bench)
    image = folder / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2005", "-o", str(image), *map(str, sources), str(folder / "bench.v")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise VerilogError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    if ran.returncode != 0:
        raise VerilogError(f"vvp failed: {ran.stderr.strip()}")
    (folder / "bench.out").write_text(ran.stdout)
    return samples(ran.stdout)


def samples(output):
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "sample":
            found[round(float(words[1]), 3)] = words[2]
    return found
