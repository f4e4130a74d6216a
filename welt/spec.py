# ============================================================================
# spec.py  Corners of the locked specification
# ============================================================================

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/ldo.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = ""
    cap: str = ""


def _read(path):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"no limits file {path}")
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}")


def corners(path=LIMITS):
    path = Path(path)
    data = _read(path)
    rows = data.get("corner")
    if not rows:
        raise SpecError(f"{path} lists no [[corner]]")
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise SpecError(f"{path}: corner is not a list of [[corner]] tables")
    found = []
    for row in rows:
        try:
            corner = Corner(name=str(row["name"]), process=str(row["process"]),
                            vdd=float(row["vdd"]), temp=float(row["temp"]),
                            res=str(row.get("res", "")), cap=str(row.get("cap", "")))
        except (KeyError, TypeError, ValueError) as error:
            raise SpecError(f"{path}: corner {row.get('name', '?')} is incomplete ({error})")
        if corner.process not in PROCESSES:
            raise SpecError(f"{path}: corner {corner.name} has unknown process {corner.process}")
        found.append(corner)
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise SpecError(f"{path}: corner names repeat")
    return found


def corner(name, path=LIMITS):
    for item in corners(path):
        if item.name == name:
            return item
    raise SpecError(f"{path} has no corner {name}")


# ----------------------------------------------------------------------------
# Rows of the specification
# ----------------------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    at: dict
    stretch: bool = False


def number(text):
    """A SPICE-style number such as 50u or 100p."""
    if isinstance(text, bool):
        raise SpecError(f"{text!r} is not a number")
    if isinstance(text, (int, float)):
        return float(text)
    value = str(text).strip().lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if value.endswith(suffix):
            try:
                return float(value[:-len(suffix)]) * SUFFIX[suffix]
            except ValueError:
                break
    try:
        return float(value)
    except ValueError:
        raise SpecError(f"{text!r} is not a number")


def rows(path=LIMITS):
    path = Path(path)
    data = _read(path)
    found = {}
    for item in data.get("spec", []):
        try:
            name = str(item["name"])
            at = {}
            for key, value in item.get("at", {}).items():
                values = value if isinstance(value, list) else [value]
                at[key] = tuple(number(entry) for entry in values)
            found[name] = Row(name, str(item["figure"]),
                              None if "min" not in item else float(item["min"]),
                              None if "max" not in item else float(item["max"]),
                              at, bool(item.get("stretch", False)))
        except (KeyError, TypeError, ValueError) as error:
            raise SpecError(f"{path}: row {item.get('name', '?')} is incomplete ({error})")
        if (found[name].low is None) == (found[name].high is None):
            raise SpecError(f"{path}: row {name} needs exactly one of min and max")
    if not found:
        raise SpecError(f"{path} lists no [[spec]] rows")
    return found
