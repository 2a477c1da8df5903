"""Liberty text of one array cell at one corner, from its characterisation."""

from dataclasses import dataclass, field

import numpy as np

from frieze_tile.errors import InputError

# thresholds of every delay and slew, in percent of the supply
DELAY_PCT = 50
SLEW_LOW_PCT = 20
SLEW_HIGH_PCT = 80
TEMPLATE = "delay_template"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Table:
    """Values in ns over input slews (ns, index_1) and output loads (pF, index_2)."""

    slews: tuple
    loads: tuple
    values: np.ndarray

    def __post_init__(self):
        self.values = np.asarray(self.values, dtype=float)
        if self.values.shape != (len(self.slews), len(self.loads)):
            raise InputError(f"table of {self.values.shape} values for {len(self.slews)} slews and "
                             f"{len(self.loads)} loads")
        if not np.all(np.isfinite(self.values)) or np.any(self.values <= 0):
            raise InputError("a table value is missing or not a positive time")

    def at(self, slew, load):
        """Bilinear value inside the grid; a point outside it fails."""
        slews, loads = np.asarray(self.slews), np.asarray(self.loads)
        if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
            raise InputError(f"slew {slew:g} ns and load {load:g} pF lie outside the table's grid")
        column = [np.interp(slew, slews, self.values[:, j]) for j in range(len(loads))]
        return float(np.interp(load, loads, column))


@dataclass
class Cell:
    """Everything the Liberty of one array cell at one corner states.

    Constraints and pulse widths are in ns, capacitances in pF, leakage in nW."""

    name: str
    rows: int
    cols: int
    area: float
    corner: Corner
    read: dict                  # row -> (delay Table, slew Table) of RBL falling after RWL rises
    precharge: tuple            # (delay Table, slew Table) of RBL rising after PRE_N falls
    setup: dict                 # (data pin, 'rise' or 'fall') -> ns against WWL falling
    hold: dict
    pulse: dict                 # pin base -> least width, ns; the low pulse for PRE_N
    capacitance: dict           # pin base -> pF
    leakage: dict               # state label -> nW
    rules: dict                 # design timing rule name -> ns
    header: list = field(default_factory=list)


def number(value):
    return f"{value:.6g}"


def row_of(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def table_text(kind, table, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({TEMPLATE}) {{",
             f"{pad}  index_1 ({row_of(table.slews)});",
             f"{pad}  index_2 ({row_of(table.loads)});",
             f"{pad}  values ( \\"]
    rows = [f"{pad}    {row_of(r)}" for r in table.values]
    lines += [row + (", \\" if k < len(rows) - 1 else " \\") for k, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def bus_type(width):
    return f"bus_{width}"


def state_names(row, col):
    return f"Q_R{row}_C{col}", f"QN_R{row}_C{col}"


def bitline_names(col):
    return f"RB_C{col}", f"RBN_C{col}"


def discharge(cell, col):
    """A selected row of the column that stores 0 pulls its RBL low."""
    return " | ".join(f"(RWL[{r}] & !{state_names(r, col)[0]})" for r in range(cell.rows))


def reading(cell):
    """Any read wordline is high."""
    return " | ".join(f"RWL[{r}]" for r in range(cell.rows))


# READ is set by a read wordline and cleared by a precharge. HELD is set by a precharge and
# cleared once a read is over, because RBL then floats and nothing restores its level.
READ = ("READ", "READ_N")
HELD = ("HELD", "HELD_N")


def floating(cell, col):
    """RBL floats from the end of a read until the next precharge, and from power-up until the
    first, except while a read stack of a stored 0 pulls it low."""
    return f"!{HELD[0]} & !({discharge(cell, col)})"


def liberty_text(cell):
    corner = cell.corner
    slews = cell.precharge[0].slews
    loads = cell.precharge[0].loads
    lines = [f"/* {line} */" if line else "" for line in cell.header]
    lines += [
        f"library ({cell.name}_{corner.name}) {{",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1nW\";",
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  nom_temperature : {number(corner.temp)};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    voltage : {number(corner.vdd)};",
        f"    temperature : {number(corner.temp)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  voltage_map (VDD, {number(corner.vdd)});",
        "  voltage_map (VSS, 0);",
    ]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {DELAY_PCT};",
                  f"  output_threshold_pct_{edge} : {DELAY_PCT};",
                  f"  slew_lower_threshold_pct_{edge} : {SLEW_LOW_PCT};",
                  f"  slew_upper_threshold_pct_{edge} : {SLEW_HIGH_PCT};"]
    lines += ["  slew_derate_from_library : 1;",
              "  default_max_transition : " + number(slews[-1]) + ";",
              "  default_fanout_load : 1;",
              "  default_output_pin_cap : 0;",
              "  default_inout_pin_cap : 0;",
              "  default_input_pin_cap : 0;",
              "  default_leakage_power_density : 0;",
              "  default_cell_leakage_power : 0;"]
    for name, value in cell.rules.items():
        lines.append(f"  define ({name}, cell, float);")
    lines += [f"  lu_table_template ({TEMPLATE}) {{",
              "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f"    index_1 ({row_of(slews)});",
              f"    index_2 ({row_of(loads)});",
              "  }"]
    for width in sorted({cell.rows, cell.cols}):
        lines += [f"  type ({bus_type(width)}) {{",
                  "    base_type : array;",
                  "    data_type : bit;",
                  f"    bit_width : {width};",
                  f"    bit_from : {width - 1};",
                  "    bit_to : 0;",
                  "    downto : true;",
                  "  }"]
    lines += [f"  cell ({cell.name}) {{",
              f"    area : {number(cell.area)};",
              "    dont_use : true;",
              "    dont_touch : true;"]
    for name, value in cell.rules.items():
        lines.append(f"    {name} : {number(value)};")
    leak = max(cell.leakage.values())
    lines.append(f"    cell_leakage_power : {number(leak)};")
    for label, value in cell.leakage.items():
        lines += ["    leakage_power () {", f"      value : {number(value)};", f"      when : \"{label}\";", "    }"]
    lines += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
              "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
    for r in range(cell.rows):
        for c in range(cell.cols):
            q, qn = state_names(r, c)
            lines += [f"    latch ({q}, {qn}) {{", f"      enable : \"WWL[{r}]\";", f"      data_in : \"WBL[{c}]\";",
                      "    }"]
    # RBL is dynamic: set while PRE_N is low and cleared by a read of a stored 0. It is driven by the
    # precharge and by the read stacks only, so it floats once the read is over
    for c in range(cell.cols):
        rb, rbn = bitline_names(c)
        lines += [f"    latch ({rb}, {rbn}) {{", f"      preset : \"!PRE_N\";", f"      clear : \"{discharge(cell, c)}\";",
                  "      clear_preset_var1 : X;", "      clear_preset_var2 : X;", "    }"]
    lines += [f"    latch ({READ[0]}, {READ[1]}) {{", f"      preset : \"{reading(cell)}\";", "      clear : \"!PRE_N\";",
              "      clear_preset_var1 : X;", "      clear_preset_var2 : X;", "    }",
              f"    latch ({HELD[0]}, {HELD[1]}) {{", "      preset : \"!PRE_N\";",
              f"      clear : \"{READ[0]} & !({reading(cell)})\";",
              "      clear_preset_var1 : X;", "      clear_preset_var2 : X;", "    }"]
    lines += pin_lines(cell)
    lines += ["  }", "}"]
    return "\n".join(lines) + "\n"


def pulse_lines(pin, width, sense, indent):
    pad = " " * indent
    return [f"{pad}min_pulse_width_{sense} : {number(width)};"]


def pin_lines(cell):
    lines = []
    pad = "    "

    def bus(name, width, direction, each):
        out = [f"{pad}bus ({name}) {{", f"{pad}  bus_type : {bus_type(width)};", f"{pad}  direction : {direction};"]
        for bit in range(width):
            out += [f"{pad}  pin ({name}[{bit}]) {{"]
            out += [f"{pad}    {line}" for line in each(bit)]
            out.append(f"{pad}  }}")
        out.append(f"{pad}}}")
        return out

    def input_lines(name):
        out = [f"capacitance : {number(cell.capacitance[name])};",
               "related_power_pin : VDD;", "related_ground_pin : VSS;"]
        return out

    lines += bus("WWL", cell.rows, "input",
                 lambda bit: input_lines("WWL") + [f"min_pulse_width_high : {number(cell.pulse['WWL'])};"])
    lines += bus("RWL", cell.rows, "input",
                 lambda bit: input_lines("RWL") + [f"min_pulse_width_high : {number(cell.pulse['RWL'])};"])
    for data in ("WBL", "WBLB"):
        lines += bus(data, cell.cols, "input", lambda bit, data=data: input_lines(data) + constraint_lines(cell, data))
    lines += bus("RBL", cell.cols, "output", lambda bit: output_lines(cell, bit))
    lines += [f"{pad}pin (PRE_N) {{", f"{pad}  direction : input;"]
    lines += [f"{pad}  {line}" for line in input_lines("PRE_N")]
    lines += [f"{pad}  min_pulse_width_low : {number(cell.pulse['PRE_N'])};", f"{pad}}}"]
    return lines


def constraint_lines(cell, data):
    lines = []
    for r in range(cell.rows):
        for kind, values in (("setup_falling", cell.setup), ("hold_falling", cell.hold)):
            lines += ["timing () {", f"  related_pin : \"WWL[{r}]\";", f"  timing_type : {kind};",
                      f"  rise_constraint (scalar) {{ values (\"{number(values[(data, 'rise')])}\"); }}",
                      f"  fall_constraint (scalar) {{ values (\"{number(values[(data, 'fall')])}\"); }}",
                      "}"]
    return lines


def output_lines(cell, col):
    lines = ["max_capacitance : " + number(cell.precharge[0].loads[-1]) + ";",
             f"function : \"{bitline_names(col)[0]}\";",
             f"three_state : \"{floating(cell, col)}\";",
             "related_power_pin : VDD;", "related_ground_pin : VSS;"]
    for r in range(cell.rows):
        delay, slew = cell.read[r]
        lines += ["timing () {", f"  related_pin : \"RWL[{r}]\";", "  timing_sense : negative_unate;",
                  "  timing_type : combinational_fall;"]
        lines += table_text("cell_fall", delay, 2) + table_text("fall_transition", slew, 2)
        lines.append("}")
    delay, slew = cell.precharge
    # the precharge drives a floating RBL high
    lines += ["timing () {", "  related_pin : \"PRE_N\";", "  timing_sense : negative_unate;",
              "  timing_type : three_state_enable;"]
    lines += table_text("cell_rise", delay, 2) + table_text("rise_transition", slew, 2)
    lines.append("}")
    return lines


def to_json(cell):
    """The figures of a cell as plain data, keyed as in Cell."""
    def table(t):
        return {"slews": list(t.slews), "loads": list(t.loads), "values": t.values.tolist()}
    return {"name": cell.name, "rows": cell.rows, "cols": cell.cols, "area": cell.area,
            "corner": vars(cell.corner),
            "read": {str(r): [table(d), table(s)] for r, (d, s) in cell.read.items()},
            "precharge": [table(t) for t in cell.precharge],
            "setup": [[pin, edge, v] for (pin, edge), v in cell.setup.items()],
            "hold": [[pin, edge, v] for (pin, edge), v in cell.hold.items()],
            "pulse": cell.pulse, "capacitance": cell.capacitance, "leakage": cell.leakage, "rules": cell.rules,
            "header": cell.header}


def from_json(data):
    def table(t):
        return Table(tuple(t["slews"]), tuple(t["loads"]), t["values"])
    return Cell(name=data["name"], rows=data["rows"], cols=data["cols"], area=data["area"],
                corner=Corner(**data["corner"]),
                read={int(r): (table(d), table(s)) for r, (d, s) in data["read"].items()},
                precharge=tuple(table(t) for t in data["precharge"]),
                setup={(pin, edge): v for pin, edge, v in data["setup"]},
                hold={(pin, edge): v for pin, edge, v in data["hold"]},
                pulse=data["pulse"], capacitance=data["capacitance"], leakage=data["leakage"], rules=data["rules"],
                header=data["header"])
