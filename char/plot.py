# PNG plots of wrdata tables for the docs
#   $PYTHON_EXE char/plot.py bode LOOP.txt OUT.png "TITLE"     loop gain and phase
#   $PYTHON_EXE char/plot.py startup TRACE.txt OUT.png "TITLE" VREF and supply current
# Drawn as a layout and saved through a LayoutView, because the machine
# has KLayout but no plotting library.
import math
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 1000.0, 380.0
GAP = 90.0
LEFT = 110.0
TEXT = 16.0

# start-up plots show the first 200 us
WINDOW = 200e-6


def read(path, names):
    with open(path) as table:
        lines = [line.split() for line in table if line.strip()]
    header = lines[0]
    if any(name not in header for name in names):
        raise ValueError(f"{path}: header {header} lacks one of {names}")
    rows = [[float(word) for word in line] for line in lines[1:]]
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path} holds {len(rows)} rows, or rows of the wrong length")
    columns = []
    for name in names:
        index = header.index(name)
        values = [row[index] for row in rows]
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise ValueError(f"{path} holds a value that is not a number")
        columns.append(values)
    return columns


def text(cell, layer, string, x, y, size=TEXT):
    region = db.TextGenerator.default_generator().text(string, 0.001, size)
    cell.shapes(layer).insert(region.transformed(db.Trans(int(x * 1000), int(y * 1000))))


def path(cell, layer, points, width=2.0):
    dpath = db.DPath([db.DPoint(x, y) for x, y in points], width)
    cell.shapes(layer).insert(dpath)


def panel(cell, layers, top, xs, values, axis, low, high, step, label, unit, marks):
    grid, curve, words = layers
    bottom = top - HEIGHT
    logarithmic = axis == "log"

    def position(x):
        if logarithmic:
            x, first, last = math.log10(x), math.log10(xs[0]), math.log10(xs[-1])
        else:
            first, last = 0.0, WINDOW
        return LEFT + WIDTH * (x - first) / (last - first)

    def y_of(value):
        return bottom + HEIGHT * (min(max(value, low), high) - low) / (high - low)

    path(cell, grid, [(LEFT, bottom), (LEFT + WIDTH, bottom), (LEFT + WIDTH, top), (LEFT, top), (LEFT, bottom)])
    if logarithmic:
        decade = math.ceil(math.log10(xs[0]))
        ticks = []
        while 10 ** decade <= xs[-1] * 1.0001:
            ticks.append((10 ** decade, f"1e{decade}"))
            decade += 1
    else:
        ticks = [(WINDOW * k / 10, f"{WINDOW * k / 10 * 1e6:g}") for k in range(11)]
    for x, name in ticks:
        path(cell, grid, [(position(x), bottom), (position(x), top)], 0.5)
        text(cell, words, name, position(x) - 18, bottom - 26)
    value = low
    while value <= high + 1e-12:
        y = y_of(value)
        path(cell, grid, [(LEFT, y), (LEFT + WIDTH, y)], 0.5)
        text(cell, words, f"{value:g}", LEFT - 70, y - 7)
        value += step
    for mark in marks:
        path(cell, grid, [(LEFT, y_of(mark)), (LEFT + WIDTH, y_of(mark))], 2.5)
    text(cell, words, f"{label} ({unit})", LEFT, top + 10)
    path(cell, curve, [(position(x), y_of(v)) for x, v in zip(xs, values)], 3.0)


def main(arguments):
    if len(arguments) != 4 or arguments[0] not in ("bode", "startup"):
        sys.stderr.write('usage: plot.py bode|startup TABLE OUT.png "TITLE"\n')
        return 2
    kind, table, out, title = arguments
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("plot")
    grid = layout.layer(1, 0)
    first = layout.layer(2, 0)
    second = layout.layer(3, 0)
    words = layout.layer(4, 0)

    top = 2 * HEIGHT + GAP + 60
    text(cell, words, title, LEFT, top + 40, 20)
    if kind == "bode":
        frequencies, magnitudes, phases = read(table, ["frequency", "magnitude", "phase"])
        panel(cell, (grid, first, words), top, frequencies, magnitudes, "log", -80, 60, 20,
              "loop gain", "dB", [0])
        panel(cell, (grid, second, words), top - HEIGHT - GAP, frequencies, phases, "log", -270, 0, 45,
              "phase", "degrees", [-180])
        text(cell, words, "frequency (Hz)", LEFT + WIDTH / 2 - 60, 5)
    else:
        times, vrefs, currents = read(table, ["time", "v(vref)", "supply"])
        shown = [k for k, time in enumerate(times) if time <= WINDOW]
        times, vrefs, currents = ([values[k] for k in shown] for values in (times, vrefs, currents))
        panel(cell, (grid, first, words), top, times, vrefs, "linear", 0, 0.6, 0.1,
              "VREF", "V", [])
        panel(cell, (grid, second, words), top - HEIGHT - GAP, times, [1e9 * c for c in currents],
              "linear", 0, 1000, 200, "supply current", "nA", [])
        text(cell, words, "time (us)", LEFT + WIDTH / 2 - 40, 5)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    view.clear_layers()
    for layer, colour in ((grid, 0x808080), (first, 0x1f4fb0), (second, 0xb03020), (words, 0x000000)):
        node = lay.LayerPropertiesNode()
        node.source_layer_index = layer
        node.source_cellview = index
        node.frame_color = colour
        node.fill_color = colour
        node.dither_pattern = 0
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.select_cell(cell.cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1100, 1000)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
