# ============================================================================
# pcell.py   one SG13G2 PCell written to GDS by KLayout
# ============================================================================

import os
import sys

import klayout.db as db

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PYTHON = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.append(KLAYOUT_PYTHON)
sys.path.append(os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python"))

import sg13g2_pycell_lib  # noqa: E402,F401


def main():
    kind, name, path = sys.argv[1:4]
    params = dict(item.split("=", 1) for item in sys.argv[4:])

    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(kind, "SG13_dev", params)
    if variant is None:
        sys.exit(f"pcell.py: SG13_dev has no PCell {kind}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    layout.delete_cell(variant.cell_index())
    static.name = name

    # An empty cell means the PCell rejected its parameters.
    if static.bbox().empty():
        sys.exit(f"pcell.py: {kind} {params} drew nothing")

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)


if __name__ == "__main__":
    main()
