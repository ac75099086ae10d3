# npn13G2 layers that Magic's GDS output lacks or gets wrong.
#   python3 prims/npn_layers.py IN.gds OUT.gds
# Magic writes the sg13g2 emitter type (gec) with no HeatTrans and no
# device text, draws nBuLay under the base, and leaves TRANS open where the
# base contact bar sits. Each cell that holds an emitter window is mended
# in place, so every placement of the unit carries the fix. A file with no
# emitter window is copied unchanged.

import sys

import klayout.db as db

ACTIV_EMITTER = (33, 0)
TRANS = (26, 0)
NBULAY = (32, 0)
HEATTRANS = (51, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
TEXT = (63, 0)

# HeatTrans oversizes the emitter window by this much, in nm
HEATTRANS_GROW = 50


def mend(layout, cell):
    index = {key: layout.layer(*key) for key in
             (ACTIV_EMITTER, TRANS, NBULAY, HEATTRANS, METAL2, METAL2_PIN, TEXT)}
    shapes = lambda key: cell.shapes(index[key])
    emitters = db.Region(shapes(ACTIV_EMITTER))
    if emitters.is_empty():
        return

    # TRANS closed over the base contact bar
    trans = db.Region(shapes(TRANS)).merged()
    if trans.is_empty():
        raise ValueError(f"{cell.name}: emitter window without TRANS")
    trans = (trans + trans.holes()).merged()
    shapes(TRANS).clear()
    shapes(TRANS).insert(trans)

    # no buried layer drawn under the device
    buried = db.Region(shapes(NBULAY)).not_interacting(trans)
    shapes(NBULAY).clear()
    shapes(NBULAY).insert(buried)

    shapes(HEATTRANS).insert(emitters.sized(HEATTRANS_GROW))

    # the emitter's metal2 as a pin, and the texts that name the device
    plates = db.Region(shapes(METAL2)).interacting(emitters.sized(HEATTRANS_GROW))
    if plates.is_empty():
        raise ValueError(f"{cell.name}: no metal2 over the emitter window")
    shapes(METAL2_PIN).insert(plates)
    for emitter in emitters.each():
        centre = db.Trans(emitter.bbox().center())
        shapes(TEXT).insert(db.Text("npn13G2", centre))
        shapes(TEXT).insert(db.Text("E", centre))


def main(arguments):
    if len(arguments) != 2:
        print("usage: npn_layers.py IN.gds OUT.gds", file=sys.stderr)
        return 2
    source, target = arguments
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as problem:
        print(f"npn_layers: {source}: {problem}", file=sys.stderr)
        return 2
    if layout.cells() == 0:
        print(f"npn_layers: {source} holds no cell", file=sys.stderr)
        return 2
    try:
        for cell in layout.each_cell():
            mend(layout, cell)
    except ValueError as problem:
        print(f"npn_layers: {source}: {problem}", file=sys.stderr)
        return 1
    layout.write(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
