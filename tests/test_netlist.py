# ============================================================================
# test_netlist.py  Netlist checks for the ldo_pass schematic
# ============================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "design" / "ldo" / "netlist.sh"
CELL = "ldo_pass"

PORTS = ["VIN", "VG", "VOUT", "VSNS", "VSS"]
DEVICES = {
    "VOUT": {"nodes": ["VOUT", "VG", "VIN", "VIN"], "w": "3080u", "l": "0.5u", "ng": "1400", "m": "1"},
    "VSNS": {"nodes": ["VSNS", "VG", "VIN", "VIN"], "w": "17.6u", "l": "0.5u", "ng": "8",    "m": "1"},
}


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def run_script(cell, outdir, home, path=None):
    environment = dict(os.environ, HOME=str(home))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run(
        [shutil.which("bash"), str(SCRIPT), cell, str(outdir)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )


def device_lines(text):
    devices = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        tokens = line.split()
        nodes, model = tokens[1:5], tokens[5]
        parameters = dict(token.split("=", 1) for token in tokens[6:])
        devices[nodes[0]] = {"name": tokens[0], "nodes": nodes, "model": model, **parameters}
    return devices


# ----------------------------------------------------------------------------
# Netlist of ldo_pass
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    # A missing xschem must fail the run, never skip it.
    assert shutil.which("xschem"), "xschem is not on PATH"

    home = tmp_path_factory.mktemp("home")
    outdir = tmp_path_factory.mktemp("netlist")
    result = run_script(CELL, outdir, home)
    assert result.returncode == 0, result.stdout + result.stderr

    path = outdir / f"{CELL}.spice"
    assert path.is_file()
    return path.read_text()


def test_subckt_line_and_port_order(netlist):
    header = [line for line in netlist.splitlines() if line.lower().startswith(".subckt")]
    assert header == [" ".join([".subckt", CELL] + PORTS)]
    assert any(line.lower().startswith(".ends") for line in netlist.splitlines())


def test_device_lines(netlist):
    devices = device_lines(netlist)
    assert sorted(devices) == sorted(DEVICES)
    for drain, expected in DEVICES.items():
        device = devices[drain]
        assert device["model"] == "sg13_hv_pmos"
        for key, value in expected.items():
            assert device[key] == value, f"{device['name']} {key}"


def test_no_models_and_no_end(netlist):
    for line in netlist.splitlines():
        keyword = line.split()[0].lower() if line.strip() else ""
        assert keyword not in (".include", ".lib", ".end"), line


# ----------------------------------------------------------------------------
# Failure cases
# ----------------------------------------------------------------------------
def test_missing_schematic_fails(tmp_path):
    (tmp_path / "home").mkdir()
    result = run_script("ldo_missing", tmp_path / "out", tmp_path / "home")
    assert result.returncode != 0
    assert "ldo_missing.sch" in result.stderr
    assert not (tmp_path / "out" / "ldo_missing.spice").exists()


def test_missing_xschem_fails(tmp_path):
    # Only dirname is reachable, so the script must stop at its tool check.
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "dirname").symlink_to(shutil.which("dirname"))
    (tmp_path / "home").mkdir()
    result = run_script(CELL, tmp_path / "out", tmp_path / "home", path=str(tools))
    assert result.returncode != 0
    assert "xschem not found" in result.stderr
