#!/usr/bin/env python3
"""Draw one IHP SG13G2 PCell into its own GDS, under $PYTHON_EXE (the kit's klayout module).

usage: $PYTHON_EXE layout/pcells.py OUT.gds CELL NAME=VALUE ...   e.g. rppd w=2u l=6.2u
"""
import os
import shutil
import sys
import tempfile

KIT = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    out, device = argv[1], argv[2]
    params = dict(word.split("=", 1) for word in argv[3:])

    # The PCell library registers itself as SG13_dev on import. While loading it
    # writes and deletes fixed file names in the temporary folder, so two runs
    # at once (the fault builds) each get a folder of their own.
    sys.path[:0] = [f"{KIT}/python", f"{KIT}/python/pycell4klayout-api/source/python"]
    tempfile.tempdir = tempfile.mkdtemp(prefix="pcells-")
    try:
        import klayout.db as db
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = None

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(device, "SG13_dev", params)
    if cell is None or cell.bbox().empty():
        sys.exit(f"pcells: {device} {params} drew nothing")

    # Flatten into a plain cell named after the output, so gdstk sees no PCell context.
    name = os.path.splitext(os.path.basename(out))[0]
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    top.flatten(True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.add_cell(top.cell_index())
    layout.write(out, options)


if __name__ == "__main__":
    main(sys.argv)
