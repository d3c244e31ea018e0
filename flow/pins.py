#!/usr/bin/env python3
# ============================================================================
# flow/pins.py   Routed azot_ctrl GDS with its pin metal drawn
# ============================================================================
"""Copy the routed azot_ctrl GDS and draw every metal pin shape as metal.

Usage: $PYTHON_EXE flow/pins.py ROUTED_GDS OUTPUT_GDS

The flow writes each DEF pin on the pin purpose (datatype 16) alone, while
Magic and the kit's DRC deck take only the drawing purpose (datatype 20) as
metal. The pin's label then sits on no metal, and the wire that reaches the
pin stops short of it. Each pin shape of metal1 to metal5 in the top cell is
therefore also written on the drawing purpose of its layer.
"""

import sys

import klayout.db as db

METALS  = (68, 69, 70, 71, 72)
PIN     = 16
DRAWING = 20


def fail(message):
    print(f"pins: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    if len(sys.argv) != 3:
        fail("usage: pins.py ROUTED_GDS OUTPUT_GDS")
    source, output = sys.argv[1:]
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        fail(f"cannot read {source}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != "azot_ctrl":
        fail(f"{source} has top cells {[cell.name for cell in tops]}, not azot_ctrl alone")
    top = tops[0]

    drawn = 0
    for metal in METALS:
        pin = layout.find_layer(metal, PIN)
        if pin is None:
            continue
        shapes = top.shapes(layout.layer(metal, DRAWING))
        for shape in top.shapes(pin).each():
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                shapes.insert(shape.polygon)
                drawn += 1
    if drawn == 0:
        fail(f"{source} holds no metal pin shape in its top cell")

    layout.write(output)
    print(f"pins: {output}, {drawn} pin shapes drawn as metal")


if __name__ == "__main__":
    main()
