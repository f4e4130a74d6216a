# ============================================================================
# conftest.py  Shared helpers of the test suite
# ============================================================================

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from welt import design, loop, ngspice, spec

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/ldo.limits.toml"
DESCRIPTION = ROOT / "design/ldo/welt.toml"
BUILT = ROOT / "build/tables"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(RuntimeError):
    pass


def run_bench(deck, netlist, folder, corner="tt", temp=27, params=None, libraries=(), seed=None):
    """Run a bench deck on a netlist with the kit's models; figures by name.

    The deck's title line is kept and the models, temperature, parameters
    and netlist are put right after it, as signoff does for its runs. A seed
    takes the mismatch sections of every library and draws one sample.
    """
    try:
        models = ngspice.models()
    except ngspice.NgspiceError as error:
        raise BenchError(str(error))
    section = "" if seed is None else "_mismatch"
    lines = Path(deck).read_text().splitlines()
    head = [
        f".lib {models}/cornerMOShv.lib mos_{corner}{section}",
        f".lib {models}/cornerMOSlv.lib mos_{corner}{section}",
        *(f".lib {models}/{library}{section}" for library in libraries),
        *([] if seed is None else [f".option seed={int(seed)}"]),
        f".temp {temp}",
        f".include {netlist}",
    ]
    tail = [f".param {name} = {value}" for name, value in (params or {}).items()]
    body = lines[1:]
    end = max(k for k, line in enumerate(body) if line.strip().lower() == ".end")
    text = "\n".join([lines[0], *head, *body[:end], *tail, ".end", ""])
    try:
        output = ngspice.run(text, folder, timeout=600)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error))
    return printed_figures(output)


def spec_limit(row, config=ROOT / "signoff/ldo.toml"):
    """Upper limit of a row of the sign-off configuration."""
    rows = tomllib.loads(Path(config).read_text())["spec"]
    return next(entry["max"] for entry in rows if entry["name"] == row)


def printed_figures(output):
    """Figures that ngspice printed as 'name = value', by name."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def netlist_of(cell, tmp_path_factory):
    """Netlist of one cell of design/ldo, written by netlist.sh under an empty HOME."""
    folder = tmp_path_factory.mktemp(cell)
    environment = dict(os.environ, HOME=str(tmp_path_factory.mktemp("home")))
    result = subprocess.run(["bash", str(ROOT / "design/ldo/netlist.sh"), cell, str(folder)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return folder / f"{cell}.spice"


@pytest.fixture(scope="session")
def schematic_netlist(tmp_path_factory):
    return netlist_of("ldo_pass", tmp_path_factory)


@pytest.fixture(scope="session")
def regulator_netlist(tmp_path_factory):
    return netlist_of("ldo", tmp_path_factory)


@pytest.fixture(scope="session")
def open_netlist(tmp_path_factory):
    """The regulator with the gates of Mo and MS on a port of their own, as the Makefile makes it."""
    target = tmp_path_factory.mktemp("ldo_open") / "ldo_open.spice"
    environment = dict(os.environ, HOME=str(tmp_path_factory.mktemp("home")))
    result = subprocess.run(["make", "--no-print-directory", f"OPEN={target}", str(target)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return target


# ----------------------------------------------------------------------------
# Loop model inputs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def description():
    return design.read(DESCRIPTION, LIMITS)


@pytest.fixture(scope="session")
def model(description):
    return loop.models(description.grid.corners, BUILT)


@pytest.fixture(scope="session")
def rows():
    return spec.rows(LIMITS)
