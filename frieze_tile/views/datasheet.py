"""The datasheet of the array on one kit, doc/datasheet_<kit>.md with its pictures, generated from
a signoff run, the designs file, the sizing report and the Liberty files.

Nothing is written unless every source is read and every section is made."""

import argparse
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

import klayout.db as kdb

from frieze_tile import sim
from frieze_tile.benches.access import WINDOW_NS
from frieze_tile.benches.dynamic import READ_LEVEL
from frieze_tile.build import ARRAYS
from frieze_tile.liberty.characterise import LOADS, column_of
from frieze_tile.errors import InputError
from frieze_tile.extracted import CONFIGS, ROOT
from frieze_tile.kits import KITS, load_kit
from frieze_tile.netlist import BITCELL
from frieze_tile.sizes import load_sizes
from frieze_tile.timing import ABOUT, NAMES, load_timing
from frieze_tile.views import pictures
from frieze_tile.views.liberty_figures import bus_of, capacitance_spans, read_cell, spans
from frieze_tile.views.sources import (Places, bench_figures, every_sample, listed_misses, mismatch, read_pending,
                                       read_report, read_sizing, read_specification, read_values, signed_layout,
                                       spec_rows)

CELL = "sram8t_cell"
ARRAY = "sram8t_array_16x16"
ARRAY_SIZE = 16
COLUMN = "sram8t_col16"
# the row of the specification whose figures hold each timing rule, and so give the corner that sets it
RULE_ROWS = {"edge_ns": "read_access", "write_pulse_ns": "write_settle", "write_to_read_ns": "write_settle",
             "precharge_min_ns": "precharge_time", "read_end_max_ns": "read_rbl_before_rwl"}
SIZING_NAMES = {"pu": "PU", "pd": "PD", "ax": "AX", "rdg": "RDG", "rda": "RDA", "pre": "PRE"}
# the corner at which a read of 0 on the first live column of the extracted sram8t_slice_16, under
# the access bench's conditions with the tables' largest load of 32 fF on RBL, was still above 50 mV
# when RWL fell 5.5 ns after rising on sky130A. No project run made that read, so the clause names
# no run; on ihp-sg13g2 the case is not known (its tables give 1.56 ns to half the supply at fs_m40
# with 32 fF)
LOADED_READ_MISS = {"sky130A": "fs_m40"}
PICTURES = {"timing": "timing.png", "butterfly": "butterfly.png", "reads": "reads.png", "access": "access.png",
            "bitcell": "bitcell.png", "array": "array.png"}


class DatasheetError(InputError):
    """A datasheet that cannot be made from its sources."""


def arc_group(arc):
    return bus_of(arc.pin), bus_of(arc.related), arc.timing_type, arc.table


def constraint_group(arc):
    return bus_of(arc.related), arc.timing_type


def width_group(arc):
    return bus_of(arc.pin), arc.timing_type


def figure(value):
    return f"{value:.5g}"


def percent(value):
    return f"{100 * value:.4g}"


def limit_text(row):
    return f"{row.bound} {figure(row.limit)}" if row.bound else "none"


class Document:
    def __init__(self):
        self.lines = []

    def heading(self, level, text):
        self.lines += ["#" * level + " " + text, ""]

    def paragraph(self, *sentences):
        self.lines += [" ".join(sentences), ""]

    def table(self, header, rows):
        if not rows:
            raise DatasheetError(f"the table headed {' | '.join(header)} has no rows")
        self.lines.append("| " + " | ".join(header) + " |")
        self.lines.append("|" + "---|" * len(header))
        for row in rows:
            if len(row) != len(header):
                raise DatasheetError(f"a row of the table headed {' | '.join(header)} has {len(row)} cells")
            self.lines.append("| " + " | ".join(str(cell) for cell in row) + " |")
        self.lines.append("")

    def image(self, text, path):
        self.lines += [f"![{text}]({path})", ""]

    def text(self):
        return "\n".join(self.lines).rstrip("\n") + "\n"


class Datasheet:
    """The sources of one kit's datasheet, read and checked before anything is drawn."""

    def __init__(self, kit_name, run, places):
        self.kit = load_kit(kit_name)
        self.run, self.places = run, places
        config = self.config = CONFIGS[kit_name]
        self.report = read_report(places.path("report", config=config), config)
        self.values = read_values(places.path("values", config=config))
        specification, corners, benches = read_specification(places.path("configuration", config=config),
                                                             places.project)
        # the cell that each row's bench simulates, by the bench that names the row's figure
        self.cells = {spec["name"]: benches[spec["figure"].split(".")[0]] for spec in specification
                      if spec["figure"].split(".")[0] in benches}
        supplies = {float(corner["vdd"]) for corner in corners}
        if len(supplies) != 1:
            raise DatasheetError(f"the corners of {config} are at more than one supply")
        self.supply = supplies.pop()
        self.corners = [corner["name"] for corner in corners]
        self.rows = {row.name: row for row in spec_rows(specification, self.report, self.values, self.corners)}
        self.sizes_path = places.path("sizes", kit=kit_name)
        self.sizes = load_sizes(self.sizes_path, self.kit)
        self.timing = load_timing(self.sizes_path)
        self.sizing = read_sizing(places.path("sizing"), kit_name)
        self.pending = read_pending(places.path("pending"))

        # a listed miss that names the other kit is left out
        others = [name for name in KITS if name != kit_name]
        self.misses = [miss for miss in listed_misses(places.path("tests"))
                       if not any(other in miss[2] for other in others)]
        self.check_sizing()

    def row(self, name):
        if name not in self.rows:
            raise DatasheetError(f"the specification of {self.config} has no row {name}")
        return self.rows[name]

    def measured(self, name):
        row = self.row(name)
        if not row.values or row.worst is None:
            raise DatasheetError(f"row {name} has no figures in run {self.run}: {row.reason or row.text}")
        return row

    def check_sizing(self):
        """The sizing report must give the sizes and rules of the designs file."""
        for name in NAMES:
            if self.sizing.rules.get(name) != getattr(self.timing, name):
                raise DatasheetError(f"the sizing report gives {name} = {self.sizing.rules.get(name)}, the designs "
                                     f"file {getattr(self.timing, name):g}")
        for role, device in SIZING_NAMES.items():
            size = self.sizes[role]
            found = self.sizing.devices.get(device)
            if found is None or abs(found[0] - size.w / 1000) > 1e-9 or abs(found[1] - size.l / 1000) > 1e-9:
                raise DatasheetError(f"the sizing report and the designs file disagree on the size of {device}")

    def pending_reason(self, key, item):
        if item.get("pending"):
            return item["pending"]
        if key in self.pending:
            return self.pending[key]
        return f"not on the pending list: {item['text']}"

    # design and ports
    def design(self, doc):
        kit = self.kit
        doc.heading(1, f"{ARRAY} on {kit.name}")
        doc.paragraph(
            f"The array stores {ARRAY_SIZE} words of {ARRAY_SIZE} bits in the decoupled 8T bitcell of the thesis SRAM",
            "Designs for Nanometer Technologies (section 3.2). Writes go through the 6T core on WWL, WBL and WBLB.",
            "Reads are single ended through a two-transistor read stack on RWL and RBL, so the storage nodes never",
            "see the read bitline. One precharge pfet per column, gated by PRE_N, restores RBL to VDD, and a cell",
            "that stores 0 discharges it. A ring of dummy cells surrounds the live cells, tap strips stand",
            "between columns and a p-tap guard ring to VSS surrounds the whole. The array has no decoders, write",
            "drivers or sense amplifiers.")
        doc.paragraph(
            f"Every figure is taken at the kit's least supply of {figure(self.supply)} V on the extracted netlist, at",
            "the fifteen corners of the specification (tt, ss, ff, sf and fs at -40, 27 and 125 C) unless a row",
            "names fewer. Each table names the run that made its figures.",
            f"Signoff run {self.run} of configuration {self.config} ended with the verdict {self.report['verdict']}.")

        doc.heading(2, "Ports")
        doc.paragraph(f"The bitcell ({CELL}) has these ports.")
        doc.table(["port", "direction", "function"], [
            ["WWL", "input", "write wordline, active high"],
            ["RWL", "input", "read wordline, active high"],
            ["WBL, WBLB", "inout", "write bitlines, complementary while WWL is high"],
            ["RBL", "output", "read bitline, precharged high"],
            ["VDD, VSS", "supply", "cell supply and ground"],
            ["Q, QB", "inout", "storage nodes, for testbenches only, unconnected in the array"]])
        last = ARRAY_SIZE - 1
        doc.paragraph(f"The array ({ARRAY}) has these ports.")
        doc.table(["port", "width", "direction", "function"], [
            [f"WWL[{last}:0]", ARRAY_SIZE, "input", "write wordlines, one per row"],
            [f"RWL[{last}:0]", ARRAY_SIZE, "input", "read wordlines, one per row"],
            [f"WBL[{last}:0], WBLB[{last}:0]", ARRAY_SIZE, "inout", "write bitlines, one pair per column"],
            [f"RBL[{last}:0]", ARRAY_SIZE, "output", "read bitlines, one per column"],
            ["PRE_N", 1, "input", "precharge of every RBL, active low"],
            ["VDD, VSS", 1, "supply", "supply and ground"]])

    # operation and timing rules
    def operation(self, doc, folder):
        timing = self.timing
        access_ns = self.row("read_access").limit
        wait = timing.rwl_wait_max_ns(access_ns)
        doc.heading(2, "Operation")
        doc.paragraph(
            "A write drives the data on WBL and WBLB of every column and raises WWL of one row for the write pulse.",
            "WWL opens the write port of every cell in its row, so a write always writes the whole row, and every",
            "column must drive complementary values on WBL and WBLB while WWL is high. A column with both bitlines",
            "high is not masked. Its cell sees a 6T read disturb that no row of the specification bounds, so its",
            "data is not guaranteed.")
        doc.paragraph(
            "A read starts with PRE_N low for at least the least precharge time, which restores RBL to VDD. PRE_N",
            "then rises and RWL of one row rises. A cell that stores 0 pulls RBL below 50 mV within the read",
            "access time, with no load on RBL beyond the column's own, and a cell that stores 1 leaves it high.",
            "RBL has no keeper, so RBL must be sampled within",
            f"the longest time from PRE_N release, which lets RWL rise at most {figure(wait)} ns after the release",
            f"for a read of the access limit of {figure(access_ns)} ns. A later read can lose a stored 1 to the",
            "leakage of the other cells on RBL.")
        doc.paragraph(
            "The timing rules below come from the designs file of the kit. Every input ramps linearly from rail to",
            "rail in the edge time, and times are taken where signals cross VDD/2. Each rule is held by a row of",
            "the specification, and the corner that sets the rule is the worst corner of that row.")
        rows = []
        for name in NAMES:
            row = self.measured(RULE_ROWS[name])
            rows.append([name, figure(getattr(timing, name)), ABOUT[name], row.name, figure(row.worst), row.unit,
                         row.where, limit_text(row), self.run])
        doc.table(["rule", "value (ns)", "meaning", "row", "worst", "unit", "corner", "limit", "run"], rows)
        doc.paragraph(*self.column_note(sorted({RULE_ROWS[name] for name in NAMES})))
        doc.paragraph(f"Sizing chose the sizes for these rules in run {self.sizing.run}, which gives these worst",
                      f"corners. Its extracted column is {COLUMN}.")
        doc.table(["figure", "worst", "corner", "target", "netlist", "run"],
                  [cells + [self.sizing.run] for cells in self.sizing.worst])
        pictures.timing_diagram(folder / PICTURES["timing"], timing, access_ns)
        doc.image("timing diagram of a write and a read", self.picture("timing"))
        doc.paragraph(
            "The diagram shows a write and then a read of the same row in the order that the access testbench",
            "drives them, from the timing rules of the designs file. It is not to scale. RBL falls for a 0 and",
            "stays high for a 1.")

    def picture(self, name):
        return f"datasheet_{self.kit.name}/{PICTURES[name]}"

    # results of the specification
    def results(self, doc, folder):
        doc.heading(2, "Specification")
        doc.paragraph(
            "Every row of the specification with its limit, its worst figure and the corner of it. Stretch rows",
            "are printed and gate nothing. A row that is not met or not measured gives its reason.")
        rows = []
        for row in self.rows.values():
            worst = figure(row.worst) if row.worst is not None else "none"
            rows.append([row.name, self.meaning(row), limit_text(row), worst, row.unit, row.where or "none",
                         self.status(row), self.run])
        doc.table(["row", "meaning", "limit", "worst", "unit", "corner", "status", "run"], rows)
        doc.paragraph(*self.column_note(list(self.rows)))

        doc.heading(3, "Every corner")
        rows = []
        for row in self.rows.values():
            if row.samples is not None:
                continue
            for where, value, _ in row.values:
                margin = row.margin(value)
                rows.append([row.name, where, figure(value), row.unit, limit_text(row),
                             figure(margin) if margin is not None else "none", self.run])
        doc.table(["row", "corner", "value", "unit", "limit", "margin", "run"], rows)

        doc.heading(3, "Mismatch")
        doc.paragraph(
            "Each mismatch row simulates fixed-seed samples at its corner. For a row judged on a statistic,",
            "signoff prints the mean less and plus three times the sample standard deviation, and the mean and",
            "sigma are taken from those two figures.")
        rows = []
        for row in self.rows.values():
            if row.statistic != "3sigma":
                continue
            corner, samples, mean, sigma, low = mismatch(row)
            rows.append([row.name, corner, samples, figure(mean), figure(sigma), figure(low), row.unit,
                         limit_text(row), figure(row.margin(low)), self.status(row), self.run])
        doc.table(["row", "corner", "samples", "mean", "sigma", "mean less 3 sigma", "unit", "limit", "margin",
                   "status", "run"], rows)
        rows = []
        for row in self.rows.values():
            if row.samples is None or row.statistic is not None:
                continue
            corner, samples, mean, sigma, worst, seed = every_sample(row)
            rows.append([row.name, corner, samples, figure(mean), figure(sigma), figure(worst), seed, row.unit,
                         limit_text(row), figure(row.margin(worst)), self.status(row), self.run])
        if rows:
            doc.paragraph(
                "Every sample of the rows below must hold. Signoff prints each sample, and the table gives the",
                "worst with its seed, the mean and the sample standard deviation.")
            doc.table(["row", "corner", "samples", "mean", "sigma", "worst sample", "seed", "unit", "limit",
                       "margin", "status", "run"], rows)

        self.pattern(doc)
        self.faults(doc)
        self.checks(doc)
        self.plots(doc, folder)

    def meaning(self, row):
        """The row's meaning, with the cell it is measured on where that is the column."""
        if self.cells.get(row.name) != COLUMN:
            return row.about
        load = ", with no load on RBL beyond the column's own" if row.name == "read_access" else ""
        return f"{row.about}; measured on {COLUMN}{load}"

    def column_note(self, names):
        """Sentences on the rows among names that are measured on the column and not on the array."""
        on_column = [name for name in names if self.cells.get(name) == COLUMN]
        if not on_column:
            return [f"No row among {', '.join(names)} is measured on {COLUMN}."]
        listed = on_column[0] if len(on_column) == 1 else f"{', '.join(on_column[:-1])} and {on_column[-1]}"
        return [f"The row{'' if len(on_column) == 1 else 's'} {listed} {'is' if len(on_column) == 1 else 'are'} "
                f"measured on {COLUMN}, whose RBL",
                f"has a dummy column beside it, with no load on RBL beyond the column's own. The columns of {ARRAY}",
                "beside a tap strip carry the strip's VDD strap beside RBL and read and precharge more slowly. Their",
                f"delays are given by the Liberty (Timing models), which is characterised on {column_of(ARRAY)}."]

    def status(self, row):
        if row.stretch:
            return f"{row.status} (stretch)"
        if row.status == "pass":
            return "met"
        if not row.values:
            return f"not measured: {row.reason or row.text}"
        return f"unmet: {row.reason or row.text}"

    def pattern(self, doc):
        doc.heading(3, "Pattern test")
        errors, bits = self.row("pattern_errors"), self.row("pattern_bits")
        if not errors.values:
            doc.paragraph(f"The pattern test of {ARRAY} has no figures in run {self.run}. The reason given is",
                          f"that {(errors.reason or errors.text).rstrip('.')}.")
            return
        rows = []
        for corner, total, _ in errors.values:
            found = bench_figures(self.places.path("pattern", config=self.config, corner=corner))
            reads = {name[:-len("_errors")]: value for name, value in found.items()
                     if name.endswith("_errors") and name != "errors"}
            if not reads or sum(reads.values()) != total or found.get("errors") != total:
                raise DatasheetError(f"the pattern run at {corner} does not add up to its {figure(total)} errors")
            rows += [[corner, read, figure(value), self.run] for read, value in reads.items()]
        doc.paragraph(f"Wrong bits of each read of the pattern test, of {len(bits.values)} corners.")
        doc.table(["corner", "read", "errors", "run"], rows)

    def faults(self, doc):
        doc.heading(3, "Faults")
        doc.paragraph("Each fault is a deliberate bug planted in a copy of the project. It must make the named",
                      "check fail.")
        rows = []
        for item in self.report["checks"]["faults"]["items"]:
            key = f"{self.config}:faults:{item['name']}"
            if item["status"] == "pass":
                rows.append([item["name"], "caught", item["text"], self.run])
            else:
                rows.append([item["name"], "not caught", self.pending_reason(key, item), self.run])
        doc.table(["fault", "status", "what caught it, or the reason", "run"], rows)

    def checks(self, doc):
        doc.heading(3, "Signoff checks")
        rows = []
        for name, check in self.report["checks"].items():
            items = check.get("items", [])
            passed = sum(1 for item in items if item.get("status") == "pass")
            rows.append([name, check.get("status", "none"), passed, len(items), self.run])
        doc.table(["check", "status", "items passed", "items", "run"], rows)

    # plots of the run
    def plots(self, doc, folder):
        doc.heading(3, "Plots")
        hold = self.measured("hold_snm")
        run_folder = self.places.path("hold", config=self.config, corner=hold.where)
        sweep = run_folder / f"hold_snm_{self.supply:.4f}"
        _, forced_q = sim.table(sweep / "q_forced.txt", ["q", "qb"])
        _, forced_qb = sim.table(sweep / "qb_forced.txt", ["qb", "q"])
        pictures.butterfly(folder / PICTURES["butterfly"], (forced_q["q"], forced_q["qb"]),
                           (forced_qb["q"], forced_qb["qb"]), self.supply)
        doc.image(f"hold butterfly at {hold.where}", self.picture("butterfly"))
        doc.paragraph(f"Hold butterfly of the extracted tile at {hold.where}, the corner of the least hold SNM",
                      f"({figure(hold.worst)} {hold.unit}), run {self.run}.")

        access = self.measured("read_access")
        corner = access.where
        zero, slowest = self.slower_zero_read(corner, access.worst)
        traces = {}
        for label, read, color in (("RBL, READ OF 0", zero, pictures.RED), ("RBL, READ OF 1", "read1_most",
                                                                             pictures.BLUE)):
            path = self.places.path("access", config=self.config, corner=corner) / read / "access.txt"
            time, trace = sim.table(path, ["rwl", "pre_n", "rbl", "qb"])
            time = time * 1e9 - self.rwl_crossing(time * 1e9, trace["rwl"], path)
            traces.setdefault("RWL", (time, trace["rwl"], pictures.GREY))
            traces[label] = (time, trace["rbl"], color)
        pictures.reads(folder / PICTURES["reads"], traces, self.supply, READ_LEVEL, WINDOW_NS)
        doc.image(f"RBL of a 0 and a 1 read at {corner}", self.picture("reads"))
        doc.paragraph(f"RBL of a read of 0 ({zero}, {figure(slowest)} ns) and of a read of 1 (read1_most) of row 0",
                      f"of the extracted {self.cells['read_access']} at {corner}, the corner of the slowest read, run",
                      f"{self.run}.")

        times = {where: value for where, value, _ in access.values}
        pictures.access_times(folder / PICTURES["access"], times, access.limit)
        doc.image("read access time at every corner", self.picture("access"))
        doc.paragraph(f"Read access time of the extracted {self.cells['read_access']} at every corner against its",
                      f"limit of {figure(access.limit)} ns, run {self.run}.")

    def slower_zero_read(self, corner, worst):
        log = self.places.path("access", config=self.config, corner=corner) / "command.log"
        found = bench_figures(log)
        zeros = {name: found.get(f"{name}_time_ns") for name in ("read0_least", "read0_most")}
        if None in zeros.values():
            raise DatasheetError(f"{log} lacks the time of a read of 0")
        name = max(zeros, key=zeros.get)
        if not math.isclose(zeros[name], worst, rel_tol=1e-5):
            raise DatasheetError(f"{log}: the slower read of 0 took {zeros[name]:g} ns, the report gives "
                                 f"{worst:g} ns")
        return name, zeros[name]

    def rwl_crossing(self, time, rwl, path):
        above = np.nonzero(rwl >= self.supply / 2)[0]
        if len(above) == 0 or above[0] == 0:
            raise DatasheetError(f"{path}: RWL never rises through VDD/2")
        k = above[0]
        return float(np.interp(self.supply / 2, rwl[k - 1:k + 1], time[k - 1:k + 1]))

    # Liberty figures
    def liberty_models(self):
        models = []
        for corner in self.corners:
            path = self.places.path("liberty", kit=self.kit.name, cell=ARRAY, corner=corner)
            models.append((path.name, read_cell(path, ARRAY, corner, self.supply)))
        return models

    def liberty(self, doc, models):
        doc.heading(2, "Timing models")
        doc.paragraph(
            f"The Liberty model of {ARRAY} is given at every corner in views/{self.kit.name}/liberty. Its read arcs,",
            f"precharge arc, setup and hold times were characterised on the first live column of {column_of(ARRAY)},",
            "which has a tap strip beside its RBL as the slowest columns of the array have, so the other columns",
            "read and precharge faster than the tables state. Its pin capacitances and leakage were characterised",
            "on the whole array. The tables below group its timing tables by bus and kind, and each row gives the",
            "least and greatest entry over the tables of its group, with their count. A bus of several bits is",
            "written as in RWL[*].")
        access_ns = self.row("read_access").limit
        doc.paragraph(
            "The read tables time RBL at half the supply. The library's read_sample_ns is the read access limit",
            f"of {figure(access_ns)} ns, which holds with no load on RBL beyond the column's own. With the larger",
            f"loads of the tables, up to their max_capacitance of {figure(max(LOADS) * 1000)} fF, a read of 0",
            "reaches 50 mV later than the row read_access measures it"
            + (f", and, on a column beside a tap strip at {LOADED_READ_MISS[self.kit.name]} with that load, later"
               f" than the limit." if self.kit.name in LOADED_READ_MISS else "."))

        doc.heading(3, "Read and precharge arcs")
        doc.table(["corner", "pin", "related pin", "table", "count", "least (ns)", "greatest (ns)", "file"],
                  [[m.corner, s.pins, s.related, s.kind, s.count, figure(s.least), figure(s.greatest), name]
                   for name, m in models for s in spans(m.delays, arc_group, lambda arc: arc.table)])
        doc.heading(3, "Setup and hold")
        doc.paragraph("Each row covers the rise and fall constraint tables of both write bitlines. The setup and the",
                      "hold of one value hold together: data that reaches WBL and WBLB at the setup before WWL falls",
                      "and stays until the hold after it is written. A negative hold lets the data leave before WWL",
                      "falls.")
        doc.table(["corner", "pin", "related pin", "type", "count", "least (ns)", "greatest (ns)", "file"],
                  [[m.corner, s.pins, s.related, s.kind, s.count, figure(s.least), figure(s.greatest), name]
                   for name, m in models for s in spans(m.constraints, constraint_group, lambda arc: arc.timing_type)])
        doc.heading(3, "Pulse widths")
        doc.table(["corner", "pin", "type", "count", "least (ns)", "greatest (ns)", "file"],
                  [[m.corner, s.pins, s.kind, s.count, figure(s.least), figure(s.greatest), name]
                   for name, m in models for s in spans(m.pulse_widths, width_group, lambda arc: arc.timing_type)])
        doc.heading(3, "Pin capacitance and leakage")
        doc.table(["corner", "pin", "count", "least (fF)", "greatest (fF)", "file"],
                  [[m.corner, s.pins, s.count, figure(s.least), figure(s.greatest), name]
                   for name, m in models for s in capacitance_spans(m.capacitance)])
        doc.table(["corner", "leakage (nW)", "file"], [[m.corner, figure(m.leakage_nw), name] for name, m in models])

    # sizes
    def dimensions(self):
        rows = []
        cell_area = self.report["figures"].get(f"{CELL}.area_um2")
        for name, rows_count, columns in ((CELL, 1, 1),) + tuple(ARRAYS):
            area = self.report["figures"].get(f"{name}.area_um2")
            if area is None or cell_area is None:
                raise DatasheetError(f"the report has no area of {name}")
            path = signed_layout(self.places, self.report, self.kit.name, name)
            layout = kdb.Layout()
            try:
                layout.read(str(path))
            except RuntimeError as err:
                raise DatasheetError(f"layout {path} cannot be read: {err}") from None
            if not layout.has_cell(name):
                raise DatasheetError(f"layout {path} holds no cell {name}")
            box = layout.cell(name).dbbox()
            if not math.isclose(box.width() * box.height(), area, rel_tol=1e-6):
                raise DatasheetError(f"the bounding box of {name} is {box.width() * box.height():g} um2, the report "
                                     f"gives {area:g} um2")
            efficiency = rows_count * columns * cell_area / area
            rows.append([name, rows_count, columns, figure(box.width()), figure(box.height()), figure(area),
                         percent(efficiency), self.run])
        return rows

    def sizes_section(self, doc, folder):
        doc.heading(2, "Sizes")
        doc.paragraph("Outlines are the bounding boxes of the layouts that the run signed off. The efficiency is",
                      "the area of the live bitcells over the area of the block, which holds the dummies, the",
                      "precharge row, the tap strips and the guard ring.")
        doc.table(["cell", "rows", "columns", "width (um)", "height (um)", "area (um2)", "efficiency (%)", "run"],
                  self.dimensions())
        doc.paragraph("Devices of the bitcell and of the precharge of each column, from the designs file",
                      f"({self.sizes_path.name}) that sizing run {self.sizing.run} wrote.")
        rows = []
        for device, kind, role, drain, gate, source in BITCELL:
            size = self.sizes[role]
            rows.append([device, self.kit.mos[kind].model, drain, gate, source, figure(size.w / 1000),
                         figure(size.l / 1000), size.fingers, self.sizing.run])
        pre = self.sizes["pre"]
        rows.append(["PRE", self.kit.mos["pre"].model, "RBL", "PRE_N", "VDD", figure(pre.w / 1000),
                     figure(pre.l / 1000), pre.fingers, self.sizing.run])
        doc.table(["device", "model", "drain", "gate", "source", "W (um)", "L (um)", "fingers", "run"], rows)

        for name, cell, width in (("bitcell", CELL, 480), ("array", ARRAY, 720)):
            path = signed_layout(self.places, self.report, self.kit.name, cell)
            pictures.layout_picture(folder / PICTURES[name], path, cell, self.kit, width)
            doc.image(f"layout of {cell}", self.picture(name))
            doc.paragraph(f"Layout of {cell}, rendered by KLayout from the GDS that run {self.run} signed off.")

    # open items
    def open_items(self, doc):
        doc.heading(2, "Open items")
        rows = []
        for check_name, check in self.report["checks"].items():
            for item in check.get("items", []):
                if item.get("status") != "fail":
                    continue
                key = f"{self.config}:{check_name}:{item['name']}"
                rows.append([key, self.pending_reason(key, item), self.run])
        for key, reason in self.pending.items():
            if key.startswith("frieze:"):
                rows.append([key, reason, "signoff/pending"])
        if rows:
            doc.paragraph("Every item of the run that failed, with the reason of its pending row, and every part",
                          "of the design that the pending list names as not built.")
            doc.table(["item", "reason", "source"], rows)
        else:
            doc.paragraph(f"No item of run {self.run} failed, and the pending list names no part as not built.")
        if self.misses:
            doc.paragraph("Test cases that fail and are kept as listed misses.")
            doc.table(["test", "reason"], [[f"{path}::{test}", reason] for path, test, reason in self.misses])

    def write(self, out):
        """Make every section and picture in a scratch folder, then move them into place."""
        out = Path(out)
        out.mkdir(parents=True, exist_ok=True)
        target = out / f"datasheet_{self.kit.name}.md"
        folder_target = out / f"datasheet_{self.kit.name}"
        scratch = Path(tempfile.mkdtemp(prefix=f".datasheet_{self.kit.name}.", dir=out))
        try:
            folder = scratch / folder_target.name
            folder.mkdir()
            models = self.liberty_models()
            doc = Document()
            doc.lines += [f"<!-- Generated by frieze_tile/views/datasheet.py from signoff run {self.run}; "
                          f"edit the generator, not this file. -->", ""]
            self.design(doc)
            self.operation(doc, folder)
            self.results(doc, folder)
            self.liberty(doc, models)
            self.sizes_section(doc, folder)
            self.open_items(doc)
            (scratch / target.name).write_text(doc.text())

            if folder_target.exists():
                shutil.rmtree(folder_target)
            os.replace(folder, folder_target)
            os.replace(scratch / target.name, target)
        finally:
            shutil.rmtree(scratch, ignore_errors=True)
        return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frieze_tile.views.datasheet")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--run", required=True, help="name of the signoff run that made the report")
    parser.add_argument("--from", dest="source", default=str(ROOT),
                        help="copy of the project that made the signoff run (default this one)")
    parser.add_argument("--project", default=str(ROOT), help=argparse.SUPPRESS)
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    try:
        if not args.run.strip():
            raise DatasheetError("the run's name is empty")
        sheet = Datasheet(args.kit, args.run, Places(project=Path(args.project), run=Path(args.source)))
        target = sheet.write(args.out)
    except (InputError, sim.SimulationError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
