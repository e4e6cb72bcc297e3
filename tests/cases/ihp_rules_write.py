# ------------------------------------------------------------------------------
# ihp_rules_write.py: writes a GDS from a rectangle list
# ------------------------------------------------------------------------------
# Usage: python ihp_rules_write.py CASE.txt OUT.gds
# CASE.txt holds one rectangle a line, "layer datatype left bottom right top"
# in um; "cell NAME" starts another top cell (default TOP); # starts a comment.

import sys

import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.dbu = 0.001
cell = None

with open(source) as handle:
    for number, line in enumerate(handle, 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if fields[0] == "cell" and len(fields) == 2:
            cell = layout.create_cell(fields[1])
            continue
        if len(fields) != 6:
            sys.exit(f"{source}:{number}: expected layer datatype left bottom right top")
        layer, datatype = int(fields[0]), int(fields[1])
        box = db.DBox(*(float(value) for value in fields[2:]))
        if cell is None:
            cell = layout.create_cell("TOP")
        cell.shapes(layout.layer(layer, datatype)).insert(box)

if cell is None:
    cell = layout.create_cell("TOP")
layout.write(target)
