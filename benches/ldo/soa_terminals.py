# ============================================================================
# soa_terminals.py  Terminal list of the regulator's devices
# ============================================================================

import argparse
import sys
from pathlib import Path

from welt import soa

HERE = Path(__file__).resolve().parent


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the terminal nodes of every device of ldo for the soa bench")
    parser.add_argument("netlist", nargs="?", default="build/netlist/ldo.spice", help="schematic netlist of ldo")
    parser.add_argument("--out", default=HERE / "soa_terminals.txt", type=Path, help="terminal list to write")
    options = parser.parse_args(argv)

    netlist = Path(options.netlist)
    if not netlist.is_file():
        print(f"soa_terminals: {netlist}: no netlist", file=sys.stderr)
        return 1
    try:
        found = soa.devices(netlist.read_text())
    except soa.SoaError as error:
        print(f"soa_terminals: {netlist}: {error}", file=sys.stderr)
        return 1
    options.out.write_text(soa.write_terminals(found, options.netlist))
    return 0


if __name__ == "__main__":
    sys.exit(main())
