# ============================================================================
# ngspice.py  Batch ngspice runs with the kit's models
# ============================================================================

import functools
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
ERROR = re.compile(r"^\s*(error|fatal)\b", re.I | re.M)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


class NgspiceError(RuntimeError):
    pass


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NgspiceError("PDK_ROOT is not set")
    root = Path(pdk_root) / KIT
    if not (root / "libs.tech/ngspice/.spiceinit").is_file():
        raise NgspiceError(f"no {KIT} ngspice set-up under $PDK_ROOT")
    return root


def models():
    return kit_root() / "libs.tech/ngspice/models"


@functools.cache
def version():
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice not found on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    match = re.search(r"ngspice-\S+", result.stdout + result.stderr)
    if match is None:
        raise NgspiceError("ngspice -v printed no version")
    return match.group(0)


def run(deck, folder, timeout=1800):
    """Run deck text in folder (one thread); return ngspice's output.

    ngspice reads the kit's .spiceinit only from the run folder and only with
    PDK naming the kit, so both are set here for every run.
    """
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice timed out after {timeout} s in {folder}")
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    if result.returncode != 0 or ERROR.search(output):
        tail = "\n".join(output.splitlines()[-20:])
        raise NgspiceError(f"ngspice failed in {folder} (exit {result.returncode}):\n{tail}")
    return output


def figures(output, names):
    """Values that a deck printed as 'name = value'; each named one exactly once."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match is None or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise NgspiceError(f"figure {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise NgspiceError(f"figure {name} is not a number: {text!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise NgspiceError(f"ngspice printed no {', '.join(missing)}")
    return found
