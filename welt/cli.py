# ============================================================================
# cli.py  Command-line entry of Welt
# ============================================================================

import argparse
import importlib.util
import sys
from pathlib import Path

from . import ngspice, spec, tablecheck
from . import tables as table_module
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


def tables(args):
    try:
        corners = spec.corners(args.limits)
        if args.corners:
            known = {corner.name: corner for corner in corners}
            missing = [name for name in args.corners if name not in known]
            if missing:
                raise spec.SpecError(f"{args.limits} has no corner {', '.join(missing)}")
            corners = [known[name] for name in args.corners]
        devices = args.devices or list(table_module.DEVICES)
        for name in devices:
            table_module.device(name)

        if args.plot:
            from . import tableplot
            typical = [corner for corner in corners if corner.process == "tt"]
            if not typical:
                raise spec.SpecError("no typical corner to plot")
            names = args.devices or [name for name in table_module.DEVICES if "_hv_" in name]
            for name in names:
                path = tableplot.plot(name, typical[0].name, args.out, args.plot)
                print(f"welt: wrote {path}")
        elif args.check:
            failed = []
            print(f"{'device':<14s} {'corner':<12s} {'quantity':<8s} {'median %':>9s} {'worst %':>9s}"
                  f" {'worst on %':>11s}")
            for name in devices:
                for corner in corners:
                    rows, _ = tablecheck.check(name, corner, args.out, args.points, args.seed)
                    for quantity, row in rows.items():
                        print(f"{name:<14s} {corner.name:<12s} {quantity:<8s} "
                              f"{row['median'] * 100:9.3f} {row['worst'] * 100:9.3f}"
                              f" {row['worst_conducting'] * 100:11.3f}")
                    failed += [f"{name} at {corner.name}: {miss}" for miss in tablecheck.misses(rows)]
            if failed:
                raise SystemExit("welt: table check failed: " + "; ".join(failed))
        else:
            table_module.build(devices, corners, args.out, args.jobs,
                               progress=lambda line: print(line, flush=True))
    except (table_module.TableError, tablecheck.CheckError, ngspice.NgspiceError, spec.SpecError) as error:
        raise SystemExit(f"welt: {error}")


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

    sweep = commands.add_parser("tables", help="build the MOS operating-point tables from ngspice sweeps")
    sweep.add_argument("--devices", nargs="+", metavar="DEVICE")
    sweep.add_argument("--corners", nargs="+", metavar="CORNER")
    sweep.add_argument("--limits", type=Path, default=spec.LIMITS)
    sweep.add_argument("--out", type=Path, default=table_module.FOLDER)
    sweep.add_argument("--jobs", type=int)
    action = sweep.add_mutually_exclusive_group()
    action.add_argument("--plot", type=Path, nargs="?", const=Path("doc/figures"), metavar="FOLDER",
                        help="write gm/ID charts of the built tables at the typical corner")
    action.add_argument("--check", action="store_true",
                        help="hold built tables to direct ngspice operating points")
    sweep.add_argument("--points", type=int, default=tablecheck.POINTS)
    sweep.add_argument("--seed", type=int, default=tablecheck.SEED)
    sweep.set_defaults(run=tables)

    args = parser.parse_args(argv)
    args.run(args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
