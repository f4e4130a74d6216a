# ============================================================================
# test_makefile.py  Failed builds leave no view or result behind
# ============================================================================

import os
import shutil
import stat
import subprocess
import time

import pytest

from conftest import ROOT

# Files of the repository that the make targets under test read
COPIED = ("Makefile", "pyproject.toml", "signoff/ldo.limits.toml", "benches/ldo/yardstick.sp",
          "welt/tables.py", "welt/passives.py", "welt/ngspice.py", "welt/spec.py")

@pytest.fixture
def repository(tmp_path):
    """A copy of the files the targets read, with every target built a second after its sources."""
    folder = tmp_path / "repository"
    for name in COPIED:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    shutil.copytree(ROOT / "design/ldo", folder / "design/ldo")
    later = time.time() + 1
    for name in (".venv/installed", "build/tables/built", "build/netlist/ldo.spice"):
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text("built\n")
        os.utime(target, (later, later))
    return folder


def environment(folder, path=None):
    """The caller's environment with an empty HOME beside the copy, and path ahead of PATH."""
    home = folder.parent / "home"
    home.mkdir(exist_ok=True)
    variables = dict(os.environ, HOME=str(home))
    if path is not None:
        variables["PATH"] = f"{path}{os.pathsep}{variables['PATH']}"
    return variables


def make(folder, *targets, pdk_root=None, unset=False, path=None):
    variables = environment(folder, path)
    if unset:
        variables.pop("PDK_ROOT", None)
    elif pdk_root is not None:
        variables["PDK_ROOT"] = str(pdk_root)
    return subprocess.run(["make", "--no-print-directory", "-C", str(folder), *targets], env=variables,
                          capture_output=True, text=True, timeout=300)


def netlist(folder, output, path=None):
    return subprocess.run(["bash", str(folder / "design/ldo/netlist.sh"), "ldo", str(output)],
                          env=environment(folder, path), capture_output=True, text=True, timeout=120)


def cut(folder):
    """ldo_bias.sch cut two lines into the attribute brace of its first kit device."""
    schematic = folder / "design/ldo/ldo_bias.sch"
    lines = schematic.read_text().splitlines(keepends=True)
    first = next(index for index, line in enumerate(lines)
                 if line.startswith("C {sg13g2_pr/") and line.count("{") > line.count("}"))
    assert "}" not in "".join(lines[first + 1:first + 3])
    schematic.write_text("".join(lines[:first + 3]))


def script(folder, name, body):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_cut_schematic_leaves_no_netlist(repository, tmp_path):
    """A schematic cut inside a brace fails netlist.sh, which removes what xschem wrote, twice over."""
    cut(repository)
    output = tmp_path / "netlist"
    output.mkdir()
    (output / "ldo.spice").write_text("* an earlier netlist\n")
    for _ in range(2):
        result = netlist(repository, output)
        assert result.returncode != 0
        assert "netlist.sh:" in result.stderr.splitlines()[-1]
        assert list(output.iterdir()) == []


def test_cut_schematic_fails_make_twice(repository):
    """The second make of a cut schematic fails as the first did, with no netlist left to take as built."""
    cut(repository)
    target = repository / "build/netlist/ldo.spice"
    target.unlink()
    for _ in range(2):
        result = make(repository, "build/netlist/ldo.spice")
        assert result.returncode != 0
        assert not target.exists()


def test_failed_recipe_loses_its_target(repository):
    """A recipe that writes its target and then fails leaves no target behind."""
    script(repository / "design/ldo", "netlist.sh", 'echo "* half" > "$2/$1.spice"\nexit 1\n')
    target = repository / "build/netlist/ldo.spice"
    target.unlink()
    for _ in range(2):
        assert make(repository, "build/netlist/ldo.spice").returncode != 0
        assert not target.exists()


@pytest.mark.parametrize("status, log, passes", [
    (0, "", True),
    (0, "EOF reached, malformed {...} string input, missing close brace", False),
    (10, "", False),
])
def test_netlist_needs_a_clean_xschem_run(repository, tmp_path, status, log, passes):
    """A whole netlist counts only when xschem exits with 0 and reports no malformed input."""
    body = ('while [ $# -gt 1 ]; do case "$1" in -o) out=$2; shift;; -N) name=$2; shift;; esac; shift; done\n'
            'printf ".subckt ldo VIN VOUT SENSE VREF VSS\\n.ends\\n" > "$out/$name"\n'
            f'echo "{log}"\nexit {status}\n')
    fake = script(tmp_path / "bin", "xschem", body)
    output = tmp_path / "netlist"
    result = netlist(repository, output, path=fake)
    assert (result.returncode == 0) == passes, result.stderr
    assert (output / "ldo.spice").exists() == passes
    assert [path.name for path in output.iterdir()] == (["ldo.spice"] if passes else [])


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kit", ["unset", "empty"])
def test_tables_without_the_kit_fail(repository, tmp_path, kit):
    """Built tables do not make a missing kit pass."""
    empty = tmp_path / "empty"
    empty.mkdir()
    result = make(repository, "tables", pdk_root=empty, unset=kit == "unset")
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr and "Nothing to be done" not in result.stdout


def test_kit_check_passes_with_the_kit(repository):
    result = make(repository, "kit")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("kit", ["unset", "empty"])
def test_yardstick_without_the_kit_keeps_earlier_results(repository, tmp_path, kit):
    """make yardstick checks the kit before it touches the results of an earlier run."""
    earlier = repository / "build/yardstick"
    (earlier / "none_0p").mkdir(parents=True)
    (earlier / "table.txt").write_text("case cload undershoot_mv\nnone 0p 302.1\n")
    (earlier / "none_0p/post.log").write_text("undershoot_mv = 302.1\n")
    empty = tmp_path / "empty"
    empty.mkdir()
    result = make(repository, "yardstick", pdk_root=empty, unset=kit == "unset")
    assert result.returncode != 0 and "PDK_ROOT" in result.stderr
    assert (earlier / "table.txt").read_text() == "case cload undershoot_mv\nnone 0p 302.1\n"
    assert sorted(path.name for path in earlier.iterdir()) == ["none_0p", "table.txt"]
    assert not (repository / "build/yardstick.partial").exists()


def test_failed_yardstick_run_keeps_earlier_results(repository, tmp_path):
    """A yardstick run that fails leaves the earlier results in place and its own runs apart."""
    earlier = repository / "build/yardstick"
    earlier.mkdir(parents=True)
    (earlier / "table.txt").write_text("earlier\n")
    fake = script(tmp_path / "bin", "ngspice", "echo 'Error: no such model'\nexit 0\n")
    result = make(repository, "yardstick", path=fake)
    assert result.returncode != 0 and "no such model" in result.stderr
    assert (earlier / "table.txt").read_text() == "earlier\n"
    assert (repository / "build/yardstick.partial/none_0p/run.log").exists()
