import argparse
import os
import sys
from pathlib import Path


def kit_paths():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    return [root, root / "pycell4klayout-api" / "source" / "python"]


def main():
    parser = argparse.ArgumentParser(description="Write the kit's npn13G2 PCell as a flat GDS cell.")
    parser.add_argument("nx", type=int)
    parser.add_argument("output")
    options = parser.parse_args()

    sys.path[:0] = [str(path) for path in kit_paths()]
    import pya
    import sg13g2_pycell_lib  # noqa: F401 registers the SG13_dev library

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    library = pya.Library.library_by_name("SG13_dev", "sg13g2")
    if library is None:
        print("npn.py: the kit's SG13_dev PCell library did not register", file=sys.stderr)
        return 1
    declaration = library.layout().pcell_declaration("npn13G2")
    variant = layout.add_pcell_variant(library, declaration.id(), {"Nx": options.nx})
    top = layout.create_cell(f"npn13G2_nx{options.nx}")
    top.insert(pya.CellInstArray(variant, pya.Trans()))
    top.flatten(True)
    Path(options.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
