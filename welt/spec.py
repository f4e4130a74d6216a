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


def corners(path=LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"no limits file {path}")
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}")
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
