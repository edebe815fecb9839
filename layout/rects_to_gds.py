#!/usr/bin/env python3
# turns typed test layouts into GDS: $PYTHON_EXE layout/rects_to_gds.py OUTDIR CASE.txt ...
# each text holds "cell NAME" and then "LAYER X1 Y1 X2 Y2" lines in um; the GDS is OUTDIR/CASE.gds
import os
import sys

import klayout.db as db

from kit_rules import LAYERS


class CaseError(Exception):
    pass


def convert(text_path, gds_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = None
    with open(text_path) as text:
        lines = text.read().splitlines()

    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{text_path}:{number}"
        if words[0] == "cell":
            if cell is not None or len(words) != 2:
                raise CaseError(f"{where}: one 'cell NAME' line is allowed")
            cell = layout.create_cell(words[1])
            continue
        if cell is None:
            raise CaseError(f"{where}: shape before the cell line")
        if words[0] not in LAYERS or len(words) != 5:
            raise CaseError(f"{where}: garbled line '{line}'")
        try:
            left, bottom, right, top = (float(word) for word in words[1:])
        except ValueError:
            raise CaseError(f"{where}: garbled line '{line}'")
        if left >= right or bottom >= top:
            raise CaseError(f"{where}: empty rectangle '{line}'")
        index = layout.layer(*LAYERS[words[0]])
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    if cell is None:
        raise CaseError(f"{text_path}: no cell line")
    layout.write(gds_path)


def main(arguments):
    if len(arguments) < 2:
        print("usage: rects_to_gds.py OUTDIR CASE.txt ...", file=sys.stderr)
        return 2
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    try:
        for text_path in arguments[1:]:
            name = os.path.splitext(os.path.basename(text_path))[0]
            convert(text_path, os.path.join(folder, name + ".gds"))
    except (OSError, CaseError) as error:
        print(f"rects_to_gds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
