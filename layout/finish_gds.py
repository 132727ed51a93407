import sys

import klayout.db as db

POLY_RESISTOR = (128, 0)
EXTRACTION_BLOCK = (111, 0)


def main():
    if len(sys.argv) != 3:
        print("usage: finish_gds.py IN.gds OUT.gds", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(sys.argv[1])

    # Magic writes rppd without EXTBlock, so the kit's LVS would see a poly wire. The block is
    # copied from the PolyRes marker in every cell that has one.
    source = layout.find_layer(*POLY_RESISTOR)
    target = layout.layer(*EXTRACTION_BLOCK)
    marked = 0
    if source is not None:
        for cell in layout.each_cell():
            shapes = cell.shapes(source)
            if not shapes.is_empty():
                cell.shapes(target).insert(shapes)
                marked += 1
    layout.write(sys.argv[2])
    print(f"{sys.argv[2]}: EXTBlock added in {marked} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
