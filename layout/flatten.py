import sys

import klayout.db as db


def main(source, top, target):
    layout = db.Layout()
    layout.read(source)
    if not layout.has_cell(top):
        raise SystemExit(f"{source} has no cell {top}")
    cell = layout.cell(top)
    cell.flatten(True)
    cell.name = f"{top}_flat"
    options = db.SaveLayoutOptions()
    options.format, options.write_context_info = "GDS2", False
    cell.write(target, options)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: flatten.py LAYOUT.gds TOP FLAT.gds")
    main(*sys.argv[1:])
