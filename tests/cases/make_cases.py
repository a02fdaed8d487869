# Draws each planted case of tests/cases from the GDS of `tilesizer layout tia`.
#
# Every .py file here whose first line marks a deliberate test bug is a patch with a
# function plant(layout, cell). Each patch gets a fresh copy of the file with the cell named
# by its CELL, tia_input where it names none, and the whole file is written to OUT/NAME.gds.
# Failures raise RuntimeError, because KLayout ends with status 0 on SystemExit.

import importlib
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import gds_edit


def arguments():
    # klayout -rd defines src and out as globals, python takes them as src=... out=...
    values = {"src": None, "out": None}
    for name in values:
        if name in globals():
            values[name] = globals()[name]
    for word in sys.argv[1:]:
        name, _, value = word.partition("=")
        if name not in values:
            raise RuntimeError("usage: make_cases.py src=GDS out=FOLDER")
        values[name] = value
    if None in values.values():
        raise RuntimeError("usage: make_cases.py src=GDS out=FOLDER")
    return values["src"], values["out"]


def main():
    src, out = arguments()
    os.makedirs(out, exist_ok=True)
    names = gds_edit.patch_files(HERE)
    if not names:
        raise RuntimeError("no patch in %s" % HERE)
    for name in names:
        patch = importlib.import_module(name)
        layout, cell = gds_edit.load(src, getattr(patch, "CELL", gds_edit.CELL))
        patch.plant(layout, cell)
        path = gds_edit.write(layout, os.path.join(out, name + ".gds"))
        print("make_cases: wrote %s (%d bytes)" % (path, os.path.getsize(path)))


main()
