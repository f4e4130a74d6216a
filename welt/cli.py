# ============================================================================
# cli.py  Command-line entry of Welt
# ============================================================================

import argparse
import importlib.util
import math
import os
import sys
import time
from pathlib import Path

from . import apply as schematic_sizes
from . import bode as bode_plot
from . import compare as agreement
from . import design, loop, ngspice, passives, spec, study, tablecheck, transient
from . import predict as forecast
from . import tables as table_module
from .layout import primitives

# Errors of the loop model's inputs, reported as one line
MODEL_ERRORS = (design.DesignError, spec.SpecError, table_module.TableError, loop.LoopError,
                ngspice.NgspiceError)

# Options that count runs, points, designs or workers, and those that seed a draw
COUNTS = ("jobs", "points", "designs", "workers")
SEEDS = ("seed",)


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
            passives.build(corners, args.out, progress=lambda line: print(line, flush=True))
    except (table_module.TableError, tablecheck.CheckError, ngspice.NgspiceError, spec.SpecError) as error:
        raise SystemExit(f"welt: {error}")


def predict(args):
    try:
        description = design.read(args.design, args.limits)
        rows = spec.rows(args.limits)
        result = transient.evaluate(description, folder=args.tables, step=not args.no_step)
        outcomes = forecast.judge(result, description, rows)
    except MODEL_ERRORS as error:
        raise SystemExit(f"welt: {error}")
    print(forecast.report(result, description, outcomes))
    if args.plot:
        for path in forecast.plot(result, description, args.plot, rows["phase_margin"].low):
            print(f"welt: wrote {path}")
    missed = [outcome.check.name for outcome in outcomes if outcome.miss.any()]
    print(f"welt predict: {len(missed)} of {len(outcomes)} checks missed"
          + (f" ({', '.join(missed)})" if missed else ""))


def studies(args):
    try:
        description = design.read(args.design, args.limits)
        model = loop.models(description.grid.corners, args.tables)
        earlier = study.first_revision(description)
        comparison = study.miller_versus_buffer(earlier, model)
        feedforward = study.feedforward(earlier, model)
        point = study.one_point(earlier, model)
        boost = study.boost_idle(earlier, model)
        paths = study.load_step_paths(earlier, model)
        second = study.second_revision(description)
        remedies = study.no_load_remedies(second, model)
        ceiling = study.undershoot_bound(second, model)
        candidates = study.second_paths(second, model, study.second_path_candidates(description))
        laws = study.yardstick_laws(second, model)
        try:
            measured = study.read_yardstick(args.yardstick)
        except ValueError as error:
            measured, missing = {}, str(error)
    except MODEL_ERRORS as error:
        raise SystemExit(f"welt: {error}")

    print("The studies up to the load-step paths are of the first revision's bias, mirror load and inner loop, and"
          " the no-load remedies, the undershoot bound and the second paths of the second revision.\n")

    print("Compensation at tt_nom, 50 uA, 100 pF")
    print(f"{'compensation':<13s} {'Cc_pF':>6s} {'pm_deg':>7s} {'psrr100k_db':>12s} {'pm_gate_deg':>12s}")
    for row in comparison:
        print(f"{row['compensation']:<13s} {row['cc'] * 1e12:6.2f} {row['pm_deg']:7.1f} {row['psrr_100k_db']:12.1f}"
              f" {row['pm_deg_gate']:12.1f}")

    print("\nFeedback node at 10 mA: phase margin per load capacitance "
          + "/".join(f"{value * 1e12:g}" for value in description.grid.cloads) + " pF")
    print(f"{'corner':<12s} {'Cff_pF':>6s} {'pole_MHz':>9s} {'zero_MHz':>9s}  pm_deg")
    for j, side in enumerate(feedforward["cff_side"]):
        for c, corner in enumerate(description.grid.corners):
            margins = " ".join(f"{value:6.1f}" for value in feedforward["pm_deg"][j, c])
            capacitance = study._capacitance(model, corner.name, [side])[0]
            print(f"{corner.name:<12s} {capacitance * 1e12:6.2f} {feedforward['fb_pole_hz'][j, c] / 1e6:9.2f}"
                  f" {feedforward['ff_zero_hz'][j, c] / 1e6:9.2f}  {margins}")

    print("\nBoost idle current at tt_nom, 50 uA, 100 pF")
    print(f"{'idle_ratio':>10s} {'idle_nA':>8s} {'pm_deg':>7s} {'pm_gate_deg':>12s} {'psrr100k_db':>12s} {'undershoot_mV':>14s}")
    for j, ratio in enumerate(boost["ratio"]):
        print(f"{ratio:10.4f} {boost['idle_a'][j] * 1e9:8.2f} {boost['pm_deg'][j]:7.1f} {boost['pm_deg_gate'][j]:12.1f}"
              f" {boost['psrr_100k_db'][j]:12.1f} {boost['undershoot_mv'][j]:14.1f}")

    falls = "/".join(f"{value * 1e12:g}" for value in earlier.grid.step_cloads)
    print(f"\nLoad-step paths: worst undershoot at {falls} pF, PSRR at 100 kHz and 50 uA, least gate margin"
          f" from 50 uA, quiescent current and path rest at ff_hot_max and 3.6 V, net gate current at no load")
    print(f"{'path':<26s} {'undershoot_mV':>14s} {'psrr100k_db':>12s} {'pm_gate_deg':>12s} {'iq_uA':>7s}"
          f" {'rest_uA':>8s} {'gate_nA':>9s} {'peak_uA':>13s}")
    for row in paths:
        fall = "/".join(f"{value:.1f}" for value in row["undershoot_mv"])
        peak = "/".join(f"{value:.1f}" for value in row["peak_ua"])
        print(f"{row['name']:<26s} {fall:>14s} {row['psrr_100k_db']:12.1f} {row['pm_gate_deg']:12.1f}"
              f" {row['iq_ua']:7.2f} {row['path_rest_ua']:8.3f} {row['gate_current_na']:9.3f} {peak:>13s}")

    print("\nNo-load remedies: worst load regulation, least margin from 50 uA and at no load at SENSE and at the"
          " gate, quiescent current at ff_hot_max and 3.6 V, least PSRR at 100 kHz from 50 uA, worst undershoot")
    print(f"{'remedy':<34s} {'load_reg_mV':>11s} {'pm_deg':>7s} {'pm_gate':>8s} {'pm_0A':>6s} {'gate_0A':>8s}"
          f" {'iq_uA':>6s} {'psrr_dB':>8s} {'under_mV':>9s}")
    for row in remedies:
        regulation = f"{row['load_reg_mv']:.2f}" + ("" if row["balanced"] else "*")
        print(f"{row['name']:<34s} {regulation:>11s} {row['pm_sense_deg']:7.1f} {row['pm_gate_deg']:8.1f}"
              f" {row['pm_no_load_deg']:6.1f} {row['pm_gate_no_load_deg']:8.1f} {row['iq_ua']:6.2f}"
              f" {row['psrr_100k_db']:8.1f} {row['undershoot_mv']:9.1f}")
    print("* some corner finds no balance of the mirror load")

    falls = "/".join(f"{value * 1e12:g}" for value in description.grid.step_cloads)
    print(f"\nUndershoot bound: worst undershoot over the corners and {falls} pF with an ideal pull of the peak"
          f" current on the gate of Mo from the given delay after the start of the ramp")
    print(f"{'peak_uA':>8s} " + " ".join(f"{'delay ' + format(value * 1e9, 'g') + ' ns':>26s}"
                                         for value in ceiling["delays"]))
    for p, peak in enumerate(ceiling["peaks"]):
        cells = []
        for d in range(ceiling["delays"].size):
            corner, cload = ceiling["where"][p][d]
            cells.append(f"{ceiling['worst'][p, d]:7.1f} {corner:>12s} {cload * 1e12:3g}p")
        print(f"{peak * 1e6:8g} " + " ".join(f"{cell:>26s}" for cell in cells))
    least = ", ".join(f"{value * 1e6:g} uA" if math.isfinite(value) else "none" for value in ceiling["least_peak"])
    print(f"least peak meeting {study.UNDERSHOOT:g} mV at each delay: {least}")

    print(f"\nSecond load-step paths: worst undershoot and release peak at {falls} pF, least PSRR at 100 kHz and"
          f" 50 uA, least margins from 50 uA at SENSE and at the gate at rest and with the path at"
          f" {study.CONDUCTING:g} times its rest, slowest ring decay, quiescent current at ff_hot_max and 3.6 V,"
          f" gain on a {study.DIP * 1e3:g} mV dip over the gain at rest, largest shift of VOUT by the path's"
          f" gate current")
    print(f"{'path':<26s} {'undershoot_mV':>22s} {'release_V':>22s} {'psrr_dB':>7s} {'pm':>5s} {'pm_gate':>7s}"
          f" {'pm_on':>6s} {'ring_us':>7s} {'iq_uA':>6s} {'ratio':>6s} {'shift_mV':>8s}")
    for row in candidates:
        fall = "/".join(f"{value:.0f}" for value in row["undershoot_mv"])
        peak = "/".join(f"{value:.3f}" for value in row["release_peak_v"])
        print(f"{row['name']:<26s} {fall:>22s} {peak:>22s} {row['psrr_100k_db']:7.1f} {row['pm_deg']:5.1f}"
              f" {row['pm_gate_deg']:7.1f} {row['pm_gate_conducting_deg']:6.1f} {row['ring_us']:7.2f}"
              f" {row['iq_ua']:6.2f} {row['gain_ratio']:6.2f} {row['gate_shift_mv']:8.4f}")

    print(f"\nYardstick laws at tt_nom: Welt's ramp beside the yardstick deck, undershoot in mV at 0/100 pF"
          f" (fixed laws from a dip of {study.YARDSTICK_THRESHOLD * 1e3:g} mV)")
    print(f"{'law':<12s} {'welt':>14s} {'yardstick':>14s}")
    for name, values in laws.items():
        bench = [measured.get((name, cload)) for cload in study.YARDSTICK_CLOADS]
        shown = "/".join("-" if value is None else f"{value:.1f}" for value in bench)
        print(f"{name:<12s} {'/'.join(f'{value:.1f}' for value in values):>14s} {shown:>14s}")
    if not measured:
        print(f"yardstick deck not read: {missing}")

    corner, load, cload = point["where"]
    print(f"\nOne-point sizing: the least Cc meeting {study.MARGIN:g} degrees at tt_nom, 10 mA, 100 pF is "
          f"{point['cc'] * 1e12:.2f} pF (side {point['cc_side'] * 1e6:g} um), {point['pm_point']:.1f} degrees there;"
          f" over the grid its least margin is {point['pm_least']:.1f} degrees at {corner}, {load * 1e6:g} uA,"
          f" {cload * 1e12:g} pF")


def bench(args):
    try:
        description = design.read(args.design, args.limits)
        started = time.perf_counter()
        model = loop.models(description.grid.corners, args.tables)
        loading = time.perf_counter() - started
        timed = study.benchmark(description, model, args.designs, args.seed, args.workers)
    except MODEL_ERRORS as error:
        raise SystemExit(f"welt: {error}")
    grid = description.grid
    points = len(grid.corners) * grid.loads.size * grid.cloads.size
    print(f"cores {len(os.sched_getaffinity(0))}, workers {args.workers}, seed {args.seed}; grid {points} points"
          f" of {len(grid.corners)} corners, {grid.loads.size} loads, {grid.cloads.size} load capacitances;"
          f" tables loaded in {loading:.2f} s")
    print(f"{'run':<6s} {'designs':>7s} {'valid':>6s} {'ac_s':>8s} {'ramp_s':>8s} {'total_s':>8s} {'ms_per_design':>14s}")
    for label, row in timed.items():
        total = row["ac_s"] + row["ramp_s"]
        print(f"{label:<6s} {row['designs']:7d} {row['valid']:6d} {row['ac_s']:8.2f} {row['ramp_s']:8.2f}"
              f" {total:8.2f} {1e3 * total / row['designs']:14.1f}")


def bode(args):
    try:
        description = design.read(args.design, args.limits)
        corner = next((item for item in description.grid.corners if item.name == args.corner), None)
        if corner is None:
            raise SystemExit(f"welt: no corner {args.corner} in {args.design}")
        model = loop.models([corner], args.tables)
        for load, cload in args.point:
            work = Path("build/bode") / f"{corner.name}_{load:g}_{cload:g}"
            target, bench, welt = bode_plot.plot(description, model, args.netlist, corner, load, cload, args.out,
                                                 work)
            print(f"welt: wrote {target}: ngspice pm {bench['pm_deg']:.1f} deg, ugf {bench['ugf_hz']:.4g} Hz;"
                  f" Welt pm {welt['pm_deg']:.1f} deg, ugf {welt['ugf_hz']:.4g} Hz")
    except MODEL_ERRORS + (bode_plot.BodeError, ngspice.NgspiceError) as error:
        raise SystemExit(f"welt: {error}")


def _point(text):
    try:
        load, cload = (float(item) for item in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not LOAD,CLOAD in A and F")
    return load, cload


def _description_arguments(parser):
    parser.add_argument("--design", type=Path, default=design.DESCRIPTION)
    parser.add_argument("--limits", type=Path, default=spec.LIMITS)
    parser.add_argument("--tables", type=Path, default=table_module.FOLDER)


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

    model = commands.add_parser("predict", help="figures of the described design over the load grid")
    _description_arguments(model)
    model.add_argument("--plot", type=Path, nargs="?", const=Path("build/predict"), metavar="FOLDER",
                       help="write phase margin and unity-gain frequency against load per corner")
    model.add_argument("--no-step", action="store_true", help="leave out the load-ramp estimate")
    model.set_defaults(run=predict)

    research = commands.add_parser("study", help="compensation and one-point studies of the loop model")
    research.add_argument("--yardstick", type=Path, default=Path("build/yardstick/table.txt"),
                          help="table of make yardstick to print beside Welt's laws")
    _description_arguments(research)
    research.set_defaults(run=studies)

    timing = commands.add_parser("bench", help="time the loop model on one design and on a scattered batch")
    _description_arguments(timing)
    timing.add_argument("--designs", type=int, default=1000)
    timing.add_argument("--seed", type=int, default=1)
    timing.add_argument("--workers", type=int, default=1)
    timing.set_defaults(run=bench)

    curve = commands.add_parser("bode", help="loop gain of the schematic beside the prediction at grid points")
    _description_arguments(curve)
    curve.add_argument("--netlist", type=Path, default=Path("build/netlist/ldo.spice"))
    curve.add_argument("--corner", default="tt_nom")
    curve.add_argument("--point", type=_point, nargs="+", default=[(50e-6, 100e-12), (10e-3, 0.0)],
                       metavar="LOAD,CLOAD")
    curve.add_argument("--out", type=Path, default=Path("build/bode"))
    curve.set_defaults(run=bode)

    sizing = commands.add_parser("apply", help="write the sizes into the instances of the schematics")
    schematic_sizes.configure(sizing)
    sizing.set_defaults(run=schematic_sizes.command)

    check = commands.add_parser("compare", help="hold the predicted loop to the loop bench of the sign-off run")
    agreement.configure(check)
    check.set_defaults(run=agreement.command)

    args = parser.parse_args(argv)
    _check_counts(args)
    return args.run(args) or 0


def _check_counts(args):
    for name in COUNTS:
        value = getattr(args, name, None)
        if value is not None and value < 1:
            raise SystemExit(f"welt: --{name} must be at least 1, not {value}")
    for name in SEEDS:
        value = getattr(args, name, None)
        if value is not None and value < 0:
            raise SystemExit(f"welt: --{name} must be at least 0, not {value}")


if __name__ == "__main__":
    sys.exit(main())
