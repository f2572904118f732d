import json
import sys

import klayout.db as db


def main():
    path, cell_name = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, datatype, left, bottom, right, top in json.load(sys.stdin):
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top))
    layout.write(path)


if __name__ == "__main__":
    main()
