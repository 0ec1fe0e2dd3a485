# ============================================================================
# draw.py   drawn blocks of cdsadc from the kit's PCells
# ============================================================================

import argparse
import importlib
import sys
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import kit  # noqa: E402
import picture  # noqa: E402

BLOCKS = ["refarray", "amp"]
PICTURES = {"refarray": "doc/layout_refarray.png"}


def main():
    parser = argparse.ArgumentParser(description="Draw the cdsadc layout blocks into GDS.")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--picture", action="store_true", help="also write the PNGs under doc/")
    parser.add_argument("--only", nargs="*", default=BLOCKS, choices=BLOCKS, help="blocks to draw")
    arguments = parser.parse_args()
    out = Path(arguments.out)

    for block in arguments.only:
        if not (HERE / f"{block}.py").exists():
            continue
        module = importlib.import_module(block)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        pdk = kit.Kit(library, out / "pcells")
        top = module.draw(library, pdk)
        path = out / f"{top.name}.gds"
        kit.write(library, path)
        print(f"wrote {path}")
        if arguments.picture and block in PICTURES:
            picture.write(top, PICTURES[block])
            print(f"wrote {PICTURES[block]}")


if __name__ == "__main__":
    main()
