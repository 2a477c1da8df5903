"""PNG pictures of the datasheet, drawn as shapes of a scratch layout and rendered by KLayout.

Charts are drawn this way so that the project needs no plotting package beside KLayout."""

import math
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

from frieze_tile.errors import InputError

BLACK, GREY, RED, BLUE, GREEN = 0x000000, 0x909090, 0xc0201c, 0x1f4fb4, 0x2a8a2a
# canvas units are um of the scratch layout, drawn at this many pixels each
PIXELS = 8
TEXT = 2.0
LINE = 0.3
FRAME = (96.0, 52.0)
# layer properties of each kit under its PDK folder
LAYER_PROPERTIES = {"sky130A": "libs.tech/klayout/tech/sky130A.lyp",
                    "ihp-sg13g2": "libs.tech/klayout/tech/sg13g2.lyp"}


class PictureError(InputError):
    """A picture that cannot be drawn from its data."""


def new_view():
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    return view


class Canvas:
    """Lines, boxes and text in colours, one layer per colour."""

    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("picture")
        self.layers = {}

    def shapes(self, color):
        if color not in self.layers:
            self.layers[color] = self.layout.layer(len(self.layers) + 1, 0)
        return self.cell.shapes(self.layers[color])

    def line(self, points, color=BLACK, width=LINE):
        self.shapes(color).insert(kdb.DPath([kdb.DPoint(x, y) for x, y in points], width))

    def dashed(self, start, end, color=BLACK, dash=1.2, width=LINE):
        (x0, y0), (x1, y1) = start, end
        length = math.hypot(x1 - x0, y1 - y0)
        count = max(1, int(length / (2 * dash)))
        for k in range(count):
            a, b = 2 * k * dash / length, min(1.0, (2 * k + 1) * dash / length)
            self.line([(x0 + a * (x1 - x0), y0 + a * (y1 - y0)), (x0 + b * (x1 - x0), y0 + b * (y1 - y0))],
                      color, width)

    def box(self, left, bottom, right, top, color):
        self.shapes(color).insert(kdb.DBox(left, bottom, right, top))

    def text(self, string, x, y, color=BLACK, size=TEXT, align="left", rotate=False):
        """Text with its baseline centred on y; align places x at its left, centre or right."""
        generator = kdb.TextGenerator.default_generator()
        region = generator.text(string, self.layout.dbu, size / generator.dheight())
        bbox = region.bbox()
        shift = {"left": 0, "center": bbox.width() / 2, "right": bbox.width()}[align]
        transform = kdb.ICplxTrans(1.0, 90 if rotate else 0, False, 0, 0)
        region = region.moved(-int(shift), -bbox.height() // 2).transformed(transform)
        self.shapes(color).insert(region.moved(round(x / self.layout.dbu), round(y / self.layout.dbu)))

    def write(self, path, margin=2.0):
        """Render the canvas to a PNG at PIXELS per unit."""
        view = new_view()
        index = view.show_layout(self.layout, False)
        for color, layer in self.layers.items():
            node = klay.LayerPropertiesNode()
            info = self.layout.get_info(layer)
            node.source = f"{info.layer}/{info.datatype}@{index + 1}"
            node.fill_color = node.frame_color = color
            node.dither_pattern = 0
            view.insert_layer(view.end_layers(), node)
        view.max_hier()
        area = self.cell.dbbox().enlarged(margin, margin)
        width, height = round(area.width() * PIXELS), round(area.height() * PIXELS)
        view.save_image_with_options(str(path), width, height, 0, 0, 0, area, False)


def ticks(low, high, count=5):
    """Round tick values that cover low to high with about count steps."""
    if not high > low:
        raise PictureError(f"an axis from {low:g} to {high:g} is empty")
    raw = (high - low) / count
    scale = 10 ** math.floor(math.log10(raw))
    step = next(k * scale for k in (1, 2, 2.5, 5, 10) if k * scale >= raw)
    first = math.floor(low / step + 1e-9) * step
    values = []
    value = first
    while value <= high + 1e-9 * step:
        values.append(round(value, 12))
        value += step
    if values[-1] < high - 1e-9 * step:
        values.append(round(value, 12))
    return values


def tick_text(value):
    return f"{value:g}"


class Chart:
    """A frame with axes and ticks, on which data are drawn in their own units."""

    def __init__(self, x_range, y_range, x_label, y_label, x_ticks=None):
        self.canvas = Canvas()
        self.x_ticks = ticks(*x_range) if x_ticks is None else x_ticks
        self.y_ticks = ticks(*y_range)
        self.x_range = (self.x_ticks[0], self.x_ticks[-1]) if x_ticks is None else x_range
        self.y_range = (self.y_ticks[0], self.y_ticks[-1])
        width, height = FRAME
        canvas = self.canvas
        canvas.line([(0, height), (0, 0), (width, 0), (width, height), (0, height)], GREY, 0.2)
        for value in self.y_ticks:
            y = self.y(value)
            canvas.line([(-0.8, y), (0, y)])
            canvas.text(tick_text(value), -1.5, y, align="right")
        if x_ticks is None:
            for value in self.x_ticks:
                x = self.x(value)
                canvas.line([(x, -0.8), (x, 0)])
                canvas.text(tick_text(value), x, -2.8, align="center")
        canvas.text(x_label, width / 2, -6.0, align="center")
        canvas.text(y_label, -9.5, height / 2, align="center", rotate=True)

    def x(self, value):
        low, high = self.x_range
        return FRAME[0] * (value - low) / (high - low)

    def y(self, value):
        low, high = self.y_range
        return FRAME[1] * (value - low) / (high - low)

    def curve(self, xs, ys, color, width=LINE):
        points = [(self.x(x), self.y(y)) for x, y in zip(xs, ys)
                  if self.x_range[0] <= x <= self.x_range[1]]
        if len(points) < 2:
            raise PictureError("a curve has fewer than two points inside the chart")
        self.canvas.line([(x, min(max(y, 0.0), FRAME[1])) for x, y in points], color, width)

    def level(self, value, color, label):
        y = self.y(value)
        self.canvas.dashed((0, y), (FRAME[0], y), color, width=0.2)
        self.canvas.text(label, FRAME[0] - 0.8, y + 1.6, color, align="right")

    def legend(self, entries):
        y = FRAME[1] + 3.0
        x = 0.0
        for label, color in entries:
            self.canvas.line([(x, y), (x + 4, y)], color, 0.6)
            self.canvas.text(label, x + 5, y, color)
            x += 8 + 1.1 * TEXT * len(label)

    def write(self, path):
        self.canvas.write(path)


def butterfly(path, forced_q, forced_qb, supply):
    """The hold butterfly: QB against Q with Q forced, and with QB forced."""
    chart = Chart((0.0, supply), (0.0, supply), "Q (V)", "QB (V)")
    q, qb = forced_q
    chart.curve(q, qb, RED)
    q, qb = forced_qb
    chart.curve(q, qb, BLUE)
    chart.legend([("Q forced", RED), ("QB forced", BLUE)])
    chart.write(path)


def reads(path, traces, supply, level, window):
    """RBL of the reads against time from RWL at half the supply, from 5 ns before it to the end of
    the window; traces maps a label to (time, voltage, colour)."""
    chart = Chart((-5.0, window), (0.0, supply), "time from RWL at VDD/2 (ns)", "RWL and RBL (V)")
    for label, (time, value, color) in traces.items():
        chart.curve(time, value, color, 0.2 if label == "RWL" else LINE)
    chart.level(level, GREEN, f"{level:g} V")
    chart.legend([(label, color) for label, (_, _, color) in traces.items()])
    chart.write(path)


def access_times(path, times, limit):
    """Read access time at each corner as a bar, with the limit."""
    if not times:
        raise PictureError("no access time to draw")
    names = list(times)
    chart = Chart((-0.5, len(names) - 0.5), (0.0, max(limit, max(times.values())) * 1.1), "", "read access (ns)",
                  x_ticks=[])
    for k, name in enumerate(names):
        x = chart.x(k)
        chart.canvas.box(x - 1.8, 0, x + 1.8, chart.y(times[name]), BLUE)
        chart.canvas.text(name, x, -1.0, align="right", rotate=True)
    chart.level(limit, RED, f"limit {limit:g} ns")
    chart.write(path)


def step(canvas, base, events, high=3.0, width=0.4, color=BLACK):
    """A digital wave from (time, level) events with ramps of width at each change."""
    time, level = events[0]
    points = [(time, base + high * level)]
    for time, new in events[1:]:
        if new != level:
            points += [(time, base + high * level), (time + width, base + high * new)]
            level = new
        else:
            points.append((time, base + high * level))
    canvas.line(points, color)


def span(canvas, left, right, y, label):
    """A dimension between two times, with its label above."""
    canvas.line([(left, y), (right, y)], GREY, 0.15)
    for x in (left, right):
        canvas.line([(x, y - 0.8), (x, y + 0.8)], GREY, 0.15)
    canvas.text(label, (left + right) / 2, y + 1.4, align="center")


def timing_diagram(path, timing, access_ns):
    """A write and a read in the order that the access bench drives them, not to scale."""
    canvas = Canvas()
    lanes = ("PRE_N", "WBL, WBLB", "WWL", "RWL", "RBL")
    high, pitch, end = 3.0, 9.0, 100.0
    base = {name: (len(lanes) - 1 - k) * pitch for k, name in enumerate(lanes)}
    for name in lanes:
        canvas.text(name, -2.0, base[name] + high / 2, align="right")
    fall, release, bits, rise, drop, rwl, sample = 6.0, 22.0, 28.0, 32.0, 44.0, 72.0, 88.0
    step(canvas, base["PRE_N"], [(0, 1), (fall, 0), (release, 1), (end, 1)])
    step(canvas, base["WWL"], [(0, 0), (rise, 1), (drop, 0), (end, 0)])
    step(canvas, base["RWL"], [(0, 0), (rwl, 1), (sample + 1, 0), (end, 0)])
    for level in (0, 1):
        step(canvas, base["WBL, WBLB"], [(0, level), (bits, 1 - level), (end, 1 - level)], width=1.5)
    rbl = base["RBL"]
    canvas.line([(0, rbl), (fall + 0.4, rbl), (fall + 6, rbl + high), (rwl + 0.4, rbl + high),
                 (rwl + 10, rbl), (end, rbl)])
    canvas.dashed((rwl + 0.4, rbl + high), (end, rbl + high), BLUE)
    canvas.text("1", end + 1, rbl + high, BLUE)
    canvas.text("0", end + 1, rbl)
    canvas.dashed((sample, -2.0), (sample, base["PRE_N"] + high), GREY, width=0.15)

    wait = timing.rwl_wait_max_ns(access_ns)
    span(canvas, fall + 0.2, release + 0.2, base["PRE_N"] + high + 1.5,
         f"precharge_min_ns: at least {timing.precharge_min_ns:g} ns")
    span(canvas, rise + 0.2, drop + 0.2, base["WWL"] + high + 1.5, f"write_pulse_ns: {timing.write_pulse_ns:g} ns")
    span(canvas, drop + 0.2, rwl + 0.2, base["RWL"] + high + 1.5,
         f"write_to_read_ns: at least {timing.write_to_read_ns:g} ns")
    span(canvas, release + 0.2, rwl + 0.2, base["PRE_N"] - 3.2, f"wait: at most {wait:g} ns")
    span(canvas, rwl + 0.2, sample, base["RBL"] - 3.0, f"read: at most {access_ns:g} ns")
    span(canvas, release + 0.2, sample, base["RBL"] - 8.0,
         f"read_end_max_ns: at most {timing.read_end_max_ns:g} ns from release to sample")
    canvas.text(f"every edge {timing.edge_ns:g} ns, times at VDD/2", 0.0, base["RBL"] - 13.0)
    canvas.write(path)


def layout_picture(path, gds, cell, kit, width_px):
    """The layout of a cell with the kit's layer colours, width_px pixels wide."""
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"layout {gds} is missing")
    properties = kit.root("layer properties") / LAYER_PROPERTIES[kit.name]
    if not properties.is_file():
        raise PictureError(f"layer properties {properties} are missing")
    view = new_view()
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as err:
        raise PictureError(f"layout {gds} cannot be read: {err}") from None
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        raise PictureError(f"layout {gds} holds no cell {cell}")
    view.cellview(index).cell = layout.cell(cell)
    view.load_layer_props(str(properties))
    view.max_hier()
    area = layout.cell(cell).dbbox()
    if area.empty():
        raise PictureError(f"cell {cell} of {gds} is empty")
    height = round(width_px * area.height() / area.width())
    view.save_image_with_options(str(path), width_px, height, 0, 0, 0, area, False)
    return area
