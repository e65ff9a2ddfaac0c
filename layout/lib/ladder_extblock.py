# EXTBlock over rppd resistors

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# the kit's enclosure of the resistor's poly (Rppd.d), and Magic's own merge
# distance for the same layer on the other resistors
ENCLOSURE_UM = 0.18
MERGE_UM = 0.155


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    dbu = layout.dbu

    # join each rppd body to its contact heads
    body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    resistors = (poly + body).merged().interacting(body)
    if resistors.is_empty():
        raise SystemExit(f"error: no rppd body in {path}")

    # grow it by the enclosure and close the gaps between neighbours
    grow = round(ENCLOSURE_UM / dbu)
    merge = round(MERGE_UM / dbu)
    block = resistors.sized(grow).sized(merge).sized(-merge)

    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"{path}: EXTBlock over {resistors.count()} rppd resistors")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: ladder_extblock.py LAYOUT.gds")
    add_extblock(sys.argv[1])
