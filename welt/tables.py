# ============================================================================
# tables.py  Operating-point tables of the kit's MOS devices
# ============================================================================

import functools
import hashlib
import json
import os
import time
import zipfile
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import ngspice

FORMAT = 2
FOLDER = Path("build/tables")
WIDTH = 2e-6

# Saved operating-point values, in the order of the sweep's data columns
SAVED = ("ids", "ide", "gm", "gds", "gmb", "cgg", "cgd", "cgs", "cdd", "cjd", "cgsol", "cgdol", "lp_cgbov", "vth")

# Table outputs, all in the device's own polarity (positive when conducting).
# id_w is the channel current; ileak_w is the rest of the drain current
# (junctions, gate-induced drain leakage, impact ionisation). gm is the slope
# of the whole drain current, so gm_id can turn negative where leakage rules.
OUTPUTS = ("id_w", "gm_id", "gds_id", "gmb_id", "cgg_w", "cgd_w", "cgs_w", "cdb_w", "vth", "ileak_w")


class TableError(RuntimeError):
    pass


class TableRangeError(TableError, ValueError):
    pass


# ----------------------------------------------------------------------------
# Devices and their sweep grids
# ----------------------------------------------------------------------------

def _steps(start, stop, step):
    count = int(round((stop - start) / step))
    return np.round(start + step * np.arange(count + 1), 6)


_LOW_VDS = [0.025, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3]

HV_VGS = _steps(0.0, 3.6, 0.025)
HV_VDS = np.concatenate([_LOW_VDS, _steps(0.4, 1.0, 0.1), _steps(1.2, 3.6, 0.2)])
HV_VSB = np.concatenate([_steps(0.0, 1.5, 0.125), _steps(1.75, 3.5, 0.25), [3.6]])

LV_VGS = _steps(0.0, 1.5, 0.025)
LV_VDS = np.concatenate([_LOW_VDS, _steps(0.4, 1.5, 0.1)])
LV_VSB = _steps(0.0, 1.2, 0.1)


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    library: str
    lengths: tuple
    vgs: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray

    @property
    def instance(self):
        return f"n.x1.n{self.name}"


DEVICES = {
    "sg13_lv_nmos": Device("sg13_lv_nmos", +1, "cornerMOSlv.lib",
                           (0.13e-6, 0.18e-6, 0.25e-6, 0.35e-6, 0.5e-6, 1e-6, 2e-6),
                           LV_VGS, LV_VDS, LV_VSB),
    "sg13_lv_pmos": Device("sg13_lv_pmos", -1, "cornerMOSlv.lib",
                           (0.13e-6, 0.18e-6, 0.25e-6, 0.35e-6, 0.5e-6, 1e-6, 2e-6),
                           LV_VGS, LV_VDS, LV_VSB),
    "sg13_hv_nmos": Device("sg13_hv_nmos", +1, "cornerMOShv.lib",
                           (0.45e-6, 0.6e-6, 0.8e-6, 1e-6, 1.5e-6, 2e-6, 3e-6, 5e-6),
                           HV_VGS, HV_VDS, HV_VSB),
    "sg13_hv_pmos": Device("sg13_hv_pmos", -1, "cornerMOShv.lib",
                           (0.4e-6, 0.5e-6, 0.7e-6, 1e-6, 1.5e-6, 2e-6, 3e-6, 5e-6),
                           HV_VGS, HV_VDS, HV_VSB),
}


def device(name):
    try:
        return DEVICES[name]
    except KeyError:
        raise TableError(f"unknown device {name}; tables exist for {', '.join(DEVICES)}")


def kit_digest(files):
    """SHA-256 over the names and contents of kit files."""
    digest = hashlib.sha256()
    for path in files:
        if not path.is_file():
            raise TableError(f"kit file {path.name} missing under $PDK_ROOT")
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


@functools.cache
def kit_fingerprint():
    models = ngspice.models()
    files = [models / name for name in (
        "cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib",
        "cornerMOShv.lib", "sg13g2_moshv_mod.lib", "sg13g2_moshv_parm.lib")]
    files.append(ngspice.kit_root() / "libs.tech/ngspice/osdi/psp103.osdi")
    return {"kit": ngspice.KIT, "models_sha256": kit_digest(files)}


# ----------------------------------------------------------------------------
# Sweep of one device, length and corner
# ----------------------------------------------------------------------------

def _number(value):
    return f"{value:.6g}"


def sweep_deck(dev, corner, length):
    vectors = " ".join(f"@{dev.instance}[{name}]" for name in SAVED)
    sign = "-" if dev.polarity < 0 else ""
    body = "" if dev.polarity < 0 else "-"
    stop = dev.polarity * dev.vgs[-1]
    step = dev.polarity * (dev.vgs[1] - dev.vgs[0])
    return "\n".join([
        f"* welt table sweep {dev.name} L {length * 1e6:.3f} um at {corner.name}",
        f".lib {dev.library} mos_{corner.process}",
        f".temp {_number(corner.temp)}",
        "vd d 0 0",
        "vg g 0 0",
        "vb b 0 0",
        f"x1 d g 0 b {dev.name} w={_number(WIDTH * 1e6)}u l={_number(length * 1e6)}u ng=1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
        f"save v(d) v(b) {vectors}",
        f"foreach vsb {' '.join(_number(v) for v in dev.vsb)}",
        f"  alter vb dc = {body}$vsb",
        f"  foreach vds {' '.join(_number(v) for v in dev.vds)}",
        f"    alter vd dc = {sign}$vds",
        f"    dc vg 0 {_number(stop)} {_number(step)}",
        f"    wrdata sweep.txt v(d) v(b) {vectors}",
        "    destroy all",
        "  end",
        "end",
        ".endc",
        ".end",
        "",
    ])


def read_sweep(path, dev):
    """Parse sweep.txt into an array (vsb, vds, vgs, saved value)."""
    header = ["v-sweep", "v(d)", "v(b)"] + [f"@{dev.instance}[{name}]" for name in SAVED]
    columns = len(header)
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"no sweep output {path}")
    numbered = [(number, line) for number, line in enumerate(lines, 1) if line.split() != header]
    try:
        rows = np.loadtxt([line for _, line in numbered], ndmin=2)
    except ValueError:
        rows = None
    if rows is None or rows.shape[1:] != (columns,):
        for number, line in numbered:
            try:
                fields = [float(field) for field in line.split()]
            except ValueError:
                fields = []
            if len(fields) != columns:
                raise TableError(f"unparsed line {number} of {path}: {line[:80]!r}")
        raise TableError(f"{path} could not be read as {columns} columns")
    shape = (len(dev.vsb), len(dev.vds), len(dev.vgs))
    if len(rows) != np.prod(shape):
        raise TableError(f"{path} holds {len(rows)} points, the sweep has {np.prod(shape)}")
    data = rows.reshape(*shape, columns)

    # Every point must sit at the bias the grid names.
    polarity = dev.polarity
    expected = (
        (data[..., 0], polarity * dev.vgs[None, None, :], "VGS"),
        (data[..., 1], polarity * dev.vds[None, :, None], "VDS"),
        (data[..., 2], -polarity * dev.vsb[:, None, None], "VBS"),
    )
    for found, wanted, label in expected:
        if not np.allclose(found, wanted, rtol=0, atol=1e-6):
            raise TableError(f"{path}: the {label} column does not follow the sweep grid")
    return data[..., 3:]


def outputs_from_saved(saved):
    """Per-width outputs from saved values; overlap and junction parts included.

    cdb_w is the drain's capacitance to source and body: the drain's total
    (cdd + cgdol + cjd) less its part to the gate (cgd + cgdol).
    """
    value = {name: saved[..., k] for k, name in enumerate(SAVED)}
    current = value["ids"]
    if not np.all(np.isfinite(saved)):
        raise TableError("the sweep holds values that are not finite")
    if np.any(current <= 0):
        raise TableError("the sweep holds a channel current that is not positive")
    columns = {
        "id_w": current / WIDTH,
        "gm_id": value["gm"] / current,
        "gds_id": value["gds"] / current,
        "gmb_id": value["gmb"] / current,
        "cgg_w": (value["cgg"] + value["cgsol"] + value["cgdol"] + value["lp_cgbov"]) / WIDTH,
        "cgd_w": (value["cgd"] + value["cgdol"]) / WIDTH,
        "cgs_w": (value["cgs"] + value["cgsol"]) / WIDTH,
        "cdb_w": (value["cdd"] - value["cgd"] + value["cjd"]) / WIDTH,
        "vth": value["vth"],
        "ileak_w": (value["ide"] - current) / WIDTH,
    }
    return np.stack([columns[name] for name in OUTPUTS], axis=-1)


def run_sweep(dev, corner, length, folder):
    folder = Path(folder)
    (folder / "sweep.txt").unlink(missing_ok=True)
    try:
        ngspice.run(sweep_deck(dev, corner, length), folder)
        saved = read_sweep(folder / "sweep.txt", dev)
        values = outputs_from_saved(saved)
    except Exception as error:
        raise TableError(f"{dev.name} L {length * 1e6:.3f} um at {corner.name}, run folder {folder}: "
                         f"{type(error).__name__}: {error}")
    (folder / "sweep.txt").unlink()
    return values


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def archive_path(folder, device_name, corner_name):
    return Path(folder) / f"{device_name}.{corner_name}.npz"


def run_folder(folder, dev, corner, length):
    return Path(folder) / "runs" / f"{dev.name}.{corner.name}.L{length * 1e6:.3f}"


def settings(dev, corner, kit, simulator):
    return {
        "format": FORMAT,
        "device": dev.name,
        "polarity": dev.polarity,
        "corner": asdict(corner),
        "library": f"{dev.library} mos_{corner.process}",
        "width_m": WIDTH,
        "fingers": 1,
        "lengths_m": list(dev.lengths),
        "vgs_v": dev.vgs.tolist(),
        "vds_v": dev.vds.tolist(),
        "vsb_v": dev.vsb.tolist(),
        "outputs": list(OUTPUTS),
        "saved": list(SAVED),
        "simulator": simulator,
        **kit,
    }


def save(path, dev, values, info):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.npz")
    np.savez(partial, values=values.astype(np.float32), length=np.array(dev.lengths),
             vsb=dev.vsb, vds=dev.vds, vgs=dev.vgs, settings=np.array(json.dumps(info)))
    os.replace(partial, path)


def workers():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def build(device_names, corner_list, folder=FOLDER, jobs=None, progress=print):
    """Sweep every device, length and corner; write one archive per device and corner."""
    devices = [device(name) for name in device_names]
    kit = kit_fingerprint()
    simulator = ngspice.version()
    runs = [(dev, corner, length) for dev in devices for corner in corner_list for length in dev.lengths]
    results = {}
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        pending = {}
        for dev, corner, length in runs:
            future = pool.submit(_timed, run_sweep, dev, corner, length, run_folder(folder, dev, corner, length))
            pending[future] = (dev, corner, length)
        done_count = 0
        try:
            while pending:
                done, _ = wait(pending, return_when=FIRST_COMPLETED)
                for future in done:
                    dev, corner, length = pending.pop(future)
                    values, seconds = future.result()
                    results[dev.name, corner.name, length] = values
                    done_count += 1
                    progress(f"tables: {done_count:3d}/{len(runs)}  {dev.name}  {corner.name:<12s}"
                             f" L {length * 1e6:5.3f} um  {seconds:5.1f} s")
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            raise
    written = []
    for dev in devices:
        for corner in corner_list:
            values = np.stack([results[dev.name, corner.name, length] for length in dev.lengths])
            path = archive_path(folder, dev.name, corner.name)
            save(path, dev, values, settings(dev, corner, kit, simulator))
            written.append(path)
    progress(f"tables: {len(written)} archives in {folder}, {time.monotonic() - started:.1f} s")
    return written


def _timed(function, *args):
    started = time.monotonic()
    result = function(*args)
    return result, time.monotonic() - started


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

def load(device_name, corner_name, folder=FOLDER):
    dev = device(device_name)
    path = archive_path(folder, device_name, corner_name)
    if not path.is_file():
        raise TableError(f"no table {path}; build it with 'welt tables'")
    try:
        # the file is opened here because np.load leaves it open when the archive is garbled
        with open(path, "rb") as handle, np.load(handle, allow_pickle=False) as archive:
            values = archive["values"]
            axes = [np.asarray(archive[key], dtype=float) for key in ("length", "vsb", "vds", "vgs")]
            info = json.loads(str(archive["settings"]))
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, json.JSONDecodeError) as error:
        raise TableError(f"{path} is not a readable table: {type(error).__name__}: {error}")
    table = Table(dev, corner_name, axes, values, info, path)
    stale = [f"{key} {info.get(key)!r}, now {wanted!r}" for key, wanted in (
        ("polarity", dev.polarity), ("width_m", WIDTH), ("kit", ngspice.KIT),
        ("models_sha256", kit_fingerprint()["models_sha256"]), ("simulator", ngspice.version()))
        if info.get(key) != wanted]
    if stale:
        raise TableError(f"{path} was built for other settings ({'; '.join(stale)}); rebuild it with 'welt tables'")
    return table


class Table:
    """Outputs on a (length, VSB, VDS, VGS) grid, with lookups along VGS.

    Lengths are taken as listed and never interpolated, because threshold
    roll-off between two listed lengths puts weak-inversion currents off by
    10 % and more.
    """

    def __init__(self, dev, corner_name, axes, values, info, path="table"):
        self.device = dev
        self.corner = corner_name
        self.info = info
        self.path = Path(path)
        self._check(axes, values)
        self.length, self.vsb, self.vds, self.vgs = axes
        self.values = np.array(values, dtype=np.float32)
        self.values[..., 0] = np.log(self.values[..., 0])
        if not np.all(np.diff(self.values[..., 0], axis=3) > 0):
            raise TableError(f"{self.path}: the channel current does not rise along VGS everywhere")
        self._axes = (np.log(self.length), self.vsb, np.log(self.vds), self.vgs)

    def _check(self, axes, values):
        where = str(self.path)
        if self.info.get("format") != FORMAT:
            raise TableError(f"{where}: table format {self.info.get('format')}, expected {FORMAT}")
        if self.info.get("device") != self.device.name or self.info.get("corner", {}).get("name") != self.corner:
            raise TableError(f"{where} holds {self.info.get('device')} at {self.info.get('corner')}")
        if list(self.info.get("outputs", [])) != list(OUTPUTS):
            raise TableError(f"{where}: outputs {self.info.get('outputs')}, expected {list(OUTPUTS)}")
        for axis in axes:
            if axis.ndim != 1 or axis.size < 2 or not np.all(np.diff(axis) > 0):
                raise TableError(f"{where}: an axis is not a rising list")
        shape = tuple(axis.size for axis in axes) + (len(OUTPUTS),)
        if values.shape != shape:
            raise TableError(f"{where}: values have shape {values.shape}, the axes give {shape}")
        if not np.all(np.isfinite(values)) or np.any(values[..., 0] <= 0):
            raise TableError(f"{where}: values that are not finite, or a drain current that is not positive")

    # ------------------------------------------------------------------------
    # Lookups
    # ------------------------------------------------------------------------

    def lookup(self, length, vds, vsb=0.0, vgs=None, id_w=None):
        """One point; SPICE signs; raises TableRangeError outside the grid."""
        result = self.lookup_many(length, vds, vsb, vgs=vgs, id_w=id_w)
        if not result["valid"][0]:
            raise TableRangeError(self._describe(length, vds, vsb, vgs, id_w))
        return {name: float(value[0]) for name, value in result.items() if name != "valid"}

    def lookup_many(self, length, vds, vsb=0.0, vgs=None, id_w=None):
        """Arrays of points; out-of-range points are marked invalid and NaN."""
        if (vgs is None) == (id_w is None):
            raise TypeError("give exactly one of vgs and id_w")
        polarity = self.device.polarity
        given = vgs if vgs is not None else id_w
        length, vds, vsb, given = np.broadcast_arrays(*(np.atleast_1d(np.asarray(item, dtype=float))
                                                        for item in (length, vds, vsb, given)))
        index, weight, valid = self._position(length, vds, vsb)

        if vgs is not None:
            i, t, inside = _locate(self.vgs, polarity * given)
        else:
            magnitude = polarity * given
            with np.errstate(invalid="ignore", divide="ignore"):
                target = np.log(np.where(magnitude > 0, magnitude, np.nan))
            valid &= np.isfinite(target)
            i, t, inside = self._along_vgs(self._curves(index, weight), np.where(valid, target, 0.0))
        valid &= inside
        index.append(i)
        weight.append(t)

        values = _interpolate(self.values, index, weight)
        values[..., 0] = np.exp(values[..., 0])
        values[~valid] = np.nan
        result = {name: values[..., k] for k, name in enumerate(OUTPUTS)}
        result["vgs"] = polarity * (self.vgs[i] + t * np.diff(self.vgs)[i])
        result["vgs"][~valid] = np.nan
        result["id_w"] = polarity * result["id_w"]
        result["vth"] = polarity * result["vth"]
        result["ileak_w"] = polarity * result["ileak_w"]
        result["valid"] = valid
        return result

    def current_range(self, length, vds, vsb=0.0):
        """Least and greatest channel current per width along VGS, SPICE signs."""
        length, vds, vsb = np.broadcast_arrays(*(np.atleast_1d(np.asarray(item, dtype=float))
                                                 for item in (length, vds, vsb)))
        index, weight, valid = self._position(length, vds, vsb)
        curves = self._curves(index, weight)
        low = np.where(valid, self.device.polarity * np.exp(curves[:, 0]), np.nan)
        high = np.where(valid, self.device.polarity * np.exp(curves[:, -1]), np.nan)
        return low, high

    def _position(self, length, vds, vsb):
        """Grid cell and weights; the length must be one of the table's lengths."""
        polarity = self.device.polarity
        with np.errstate(invalid="ignore", divide="ignore"):
            distance = np.abs(np.log(length)[:, None] - self._axes[0][None, :])
        nearest = np.argmin(np.nan_to_num(distance, nan=np.inf), axis=1)
        last = self.length.size - 1
        index = [np.minimum(nearest, last - 1)]
        weight = [(nearest == last).astype(float)]
        valid = np.take_along_axis(distance, nearest[:, None], axis=1)[:, 0] < 1e-3
        with np.errstate(invalid="ignore", divide="ignore"):
            coordinates = (polarity * vsb, np.log(polarity * vds))
        for axis, coordinate in zip(self._axes[1:3], coordinates):
            i, t, inside = _locate(axis, coordinate)
            index.append(i)
            weight.append(t)
            valid &= inside
        return index, weight, valid

    def _curves(self, index, weight):
        """Log current against VGS, interpolated over length, VSB and VDS."""
        return _interpolate(self.values[..., 0], index, weight)

    def _along_vgs(self, curves, target):
        """VGS interval and weight at which the rising log current meets target."""
        inside = (target >= curves[:, 0] - 1e-9) & (target <= curves[:, -1] + 1e-9)
        i = np.clip((curves <= target[:, None]).sum(axis=1) - 1, 0, self.vgs.size - 2)
        low = np.take_along_axis(curves, i[:, None], axis=1)[:, 0]
        high = np.take_along_axis(curves, i[:, None] + 1, axis=1)[:, 0]
        t = np.clip((target - low) / (high - low), 0.0, 1.0)
        return i, t, inside

    def _describe(self, length, vds, vsb, vgs, id_w):
        p = self.device.polarity
        given = f"VGS {_g(vgs)} V" if vgs is not None else f"ID/W {_g(id_w)} A/m"
        listed = ", ".join(_g(item * 1e6) for item in self.length)
        text = (f"{self.device.name} at {self.corner}: point L {_g(length * 1e6)} um, VDS {_g(vds)} V, "
                f"VSB {_g(vsb)} V, {given} is outside the table, which holds L of {listed} um, "
                f"VDS {_g(p * self.vds[0])} to {_g(p * self.vds[-1])} V, "
                f"VSB {_g(p * self.vsb[0])} to {_g(p * self.vsb[-1])} V and VGS {_g(p * self.vgs[0])} to "
                f"{_g(p * self.vgs[-1])} V")
        if vgs is None:
            low, high = self.current_range(length, vds, vsb)
            if np.isfinite(low[0]):
                text += f", and ID/W {_g(low[0])} to {_g(high[0])} A/m at this L, VDS and VSB"
        return text


def _g(value):
    return f"{float(value) + 0.0:.4g}"


def _locate(axis, coordinate):
    span = axis[-1] - axis[0]
    inside = (coordinate >= axis[0] - 1e-9 * span) & (coordinate <= axis[-1] + 1e-9 * span)
    clipped = np.clip(np.nan_to_num(coordinate, nan=axis[0]), axis[0], axis[-1])
    i = np.clip(np.searchsorted(axis, clipped, side="right") - 1, 0, axis.size - 2)
    t = (clipped - axis[i]) / (axis[i + 1] - axis[i])
    return i, t, inside & np.isfinite(coordinate)


def _interpolate(values, index, weight):
    """Multilinear interpolation over the leading axes that index names."""
    result = np.zeros(index[0].shape + values.shape[len(index):])
    for corner in range(2 ** len(index)):
        bits = [(corner >> k) & 1 for k in range(len(index))]
        factor = np.ones(index[0].shape)
        for bit, t in zip(bits, weight):
            factor = factor * (t if bit else 1 - t)
        result += factor[:, None] * values[tuple(i + bit for i, bit in zip(index, bits))]
    return result
