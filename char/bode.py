# Bode plot PNG of a loop-gain table (frequency, magnitude in dB, phase in degrees)
#   $PYTHON_EXE char/bode.py LOOP.txt OUT.png "TITLE"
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


def read(path):
    with open(path) as table:
        lines = [line.split() for line in table if line.strip()]
    names = lines[0]
    if names[:1] != ["frequency"] or "magnitude" not in names or "phase" not in names:
        raise ValueError(f"{path}: header {names} has no frequency, magnitude and phase")
    rows = [[float(word) for word in line] for line in lines[1:]]
    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} rows")
    column = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    for values in column.values():
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise ValueError(f"{path} holds a value that is not a number")
    return column["frequency"], column["magnitude"], column["phase"]


def text(cell, layer, string, x, y, size=TEXT):
    region = db.TextGenerator.default_generator().text(string, 0.001, size)
    cell.shapes(layer).insert(region.transformed(db.Trans(int(x * 1000), int(y * 1000))))


def path(cell, layer, points, width=2.0):
    dpath = db.DPath([db.DPoint(x, y) for x, y in points], width)
    cell.shapes(layer).insert(dpath)


def panel(cell, layers, top, frequencies, values, low, high, step, label, unit, marks):
    grid, curve, words = layers
    bottom = top - HEIGHT
    span = math.log10(frequencies[-1]) - math.log10(frequencies[0])

    def x_of(frequency):
        return LEFT + WIDTH * (math.log10(frequency) - math.log10(frequencies[0])) / span

    def y_of(value):
        return bottom + HEIGHT * (min(max(value, low), high) - low) / (high - low)

    path(cell, grid, [(LEFT, bottom), (LEFT + WIDTH, bottom), (LEFT + WIDTH, top), (LEFT, top), (LEFT, bottom)])
    decade = math.ceil(math.log10(frequencies[0]))
    while 10 ** decade <= frequencies[-1] * 1.0001:
        x = x_of(10 ** decade)
        path(cell, grid, [(x, bottom), (x, top)], 0.5)
        text(cell, words, f"1e{decade}", x - 18, bottom - 26)
        decade += 1
    value = low
    while value <= high + 1e-9:
        y = y_of(value)
        path(cell, grid, [(LEFT, y), (LEFT + WIDTH, y)], 0.5)
        text(cell, words, f"{value:g}", LEFT - 60, y - 7)
        value += step
    for mark in marks:
        path(cell, grid, [(LEFT, y_of(mark)), (LEFT + WIDTH, y_of(mark))], 2.5)
    text(cell, words, f"{label} ({unit})", LEFT, top + 10)
    path(cell, curve, [(x_of(f), y_of(v)) for f, v in zip(frequencies, values)], 3.0)


def main(arguments):
    if len(arguments) != 3:
        sys.stderr.write('usage: bode.py LOOP.txt OUT.png "TITLE"\n')
        return 2
    frequencies, magnitudes, phases = read(arguments[0])
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bode")
    grid = layout.layer(1, 0)
    magnitude = layout.layer(2, 0)
    phase = layout.layer(3, 0)
    words = layout.layer(4, 0)

    top = 2 * HEIGHT + GAP + 60
    text(cell, words, arguments[2], LEFT, top + 40, 20)
    panel(cell, (grid, magnitude, words), top, frequencies, magnitudes, -80, 60, 20,
          "loop gain", "dB", [0])
    panel(cell, (grid, phase, words), top - HEIGHT - GAP, frequencies, phases, -270, 0, 45,
          "phase", "degrees", [-180])
    text(cell, words, "frequency (Hz)", LEFT + WIDTH / 2 - 60, 40 - 35)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    view.clear_layers()
    for layer, colour in ((grid, 0x808080), (magnitude, 0x1f4fb0), (phase, 0xb03020), (words, 0x000000)):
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
    view.save_image(arguments[1], 1100, 1000)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
