"""Add EXTBlock over each rppd resistor of a GDS that Magic wrote."""

# Magic's GDS output leaves EXTBlock (111/0) off its rppd cells, and the kit's rules and Magic's own
# GDS reader both need it to see a resistor there. We draw it over the resistor's pSD.

import argparse
import sys
from pathlib import Path

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    arguments = parser.parse_args(argv)
    if not arguments.gds.is_file():
        sys.exit(f"add_extblock: no such file: {arguments.gds}")

    layout = db.Layout()
    try:
        layout.read(str(arguments.gds))
    except RuntimeError as error:
        sys.exit(f"add_extblock: can't read {arguments.gds}: {error}")
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)

    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    if not resistors:
        sys.exit(f"add_extblock: {arguments.gds} holds no rppd cell")
    for cell in resistors:
        implant = db.Region(cell.shapes(psd))
        if implant.is_empty():
            sys.exit(f"add_extblock: {cell.name} has no pSD to cover")
        cell.shapes(extblock).insert(implant.merged())

    layout.write(str(arguments.gds))
    print(f"add_extblock: EXTBlock over {len(resistors)} rppd cell(s)")


if __name__ == "__main__":
    main()
