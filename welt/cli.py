# ============================================================================
# cli.py  Command-line entry of Welt
# ============================================================================

import argparse
import importlib.util
import sys
from pathlib import Path

from .layout import primitives


def load_design(script):
    spec = importlib.util.spec_from_file_location(script.stem, script)
    if spec is None or not script.is_file():
        raise SystemExit(f"welt: no layout script {script}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "build"):
        raise SystemExit(f"welt: {script} has no build(path) function")
    return module


def layout(args):
    script = args.design / f"{args.cell}.py"
    module = load_design(script)
    target = args.out / f"{args.cell}.gds"
    try:
        module.build(target)
    except primitives.LayoutError as error:
        raise SystemExit(f"welt: {args.cell}: {error}")
    print(f"welt: wrote {target}")


def fingers(args):
    import klayout.db as kdb

    if not args.gds.is_file():
        raise SystemExit(f"welt: no GDS at {args.gds}")
    library = kdb.Layout()
    library.read(str(args.gds))
    cells = [cell for cell in library.top_cells() if args.cell in (None, cell.name)]
    if len(cells) != 1:
        raise SystemExit(f"welt: {args.gds} has no single top cell {args.cell or ''}".rstrip())
    sizes = primitives.finger_sizes(library, cells[0])
    counts = {}
    for size in sizes:
        counts[size] = counts.get(size, 0) + 1
    print(f"{'l_um':>8} {'w_um':>8} {'fingers':>8}")
    for (length, width), count in sorted(counts.items()):
        print(f"{length:8.3f} {width:8.3f} {count:8d}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="welt", description="Sizing and layout of analog blocks on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("layout", help="write a cell's GDS from its layout script")
    build.add_argument("cell")
    build.add_argument("--design", type=Path, default=Path("design/ldo"))
    build.add_argument("--out", type=Path, default=Path("build/gds"))
    build.set_defaults(run=layout)

    count = commands.add_parser("fingers", help="list drawn gate lengths and widths of a GDS")
    count.add_argument("gds", type=Path)
    count.add_argument("--cell")
    count.set_defaults(run=fingers)

    args = parser.parse_args(argv)
    args.run(args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
