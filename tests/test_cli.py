# ============================================================================
# test_cli.py  Command-line refusals of bad counts, kits and descriptions
# ============================================================================

import argparse
import json
import os
import re
import subprocess
import sys
import zipfile

import numpy as np
import pytest

from conftest import BUILT, DESCRIPTION, LIMITS, ROOT
from welt import apply, cli


def refused(arguments):
    """One-line error of welt run in this process."""
    with pytest.raises(SystemExit) as stop:
        cli.main(arguments)
    message = stop.value.code
    assert isinstance(message, str) and message.startswith("welt: ") and "\n" not in message, message
    return message


def welt(arguments, environment):
    return subprocess.run([sys.executable, "-m", "welt.cli", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)


def one_line(result):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("welt: "), result.stderr
    return lines[0]


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, words", [
    (["bench", "--workers", "0"], "--workers must be at least 1, not 0"),
    (["bench", "--designs", "-5"], "--designs must be at least 1, not -5"),
    (["bench", "--designs", "0"], "--designs must be at least 1, not 0"),
    (["tables", "--jobs", "-1"], "--jobs must be at least 1, not -1"),
    (["tables", "--jobs", "0"], "--jobs must be at least 1, not 0"),
    (["tables", "--check", "--points", "0"], "--points must be at least 1, not 0"),
    (["bench", "--seed", "-1"], "--seed must be at least 0, not -1"),
    (["tables", "--check", "--seed", "-1"], "--seed must be at least 0, not -1"),
])
def test_count_below_its_least_is_refused(arguments, words):
    assert words in refused(arguments)


@pytest.mark.parametrize("name, least", [("workers", 1), ("designs", 1), ("jobs", 1), ("points", 1), ("seed", 0)])
def test_count_at_its_least_is_taken(name, least):
    cli._check_counts(argparse.Namespace(**{name: least}))
    with pytest.raises(SystemExit):
        cli._check_counts(argparse.Namespace(**{name: least - 1}))


def test_count_left_at_its_default_is_taken():
    cli._check_counts(argparse.Namespace(jobs=None))


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

def without_kit(kit, tmp_path):
    environment = dict(os.environ)
    if kit == "unset":
        environment.pop("PDK_ROOT", None)
    else:
        environment["PDK_ROOT"] = str(tmp_path)
    return environment


@pytest.mark.parametrize("command", ["predict", "study"])
@pytest.mark.parametrize("kit, words", [("unset", "PDK_ROOT is not set"),
                                        ("empty", "no ihp-sg13g2 ngspice set-up under $PDK_ROOT")])
def test_model_commands_without_the_kit_fail_in_one_line(tmp_path, command, kit, words):
    result = welt([command, "--design", str(DESCRIPTION), "--limits", str(LIMITS), "--tables", str(BUILT)],
                  without_kit(kit, tmp_path))
    assert words in one_line(result)


def relabelled_archive(source, target, kit):
    """A copy of a table archive whose settings name another kit."""
    with zipfile.ZipFile(source) as original, zipfile.ZipFile(target, "w") as copy:
        for item in original.infolist():
            if item.filename != "settings.npy":
                copy.writestr(item, original.read(item))
                continue
            with original.open(item) as handle:
                info = json.loads(str(np.lib.format.read_array(handle)))
            info["kit"] = kit
            with copy.open(item.filename, "w") as handle:
                np.lib.format.write_array(handle, np.array(json.dumps(info)))


@pytest.fixture(scope="module")
def nokit_tables(tmp_path_factory):
    """Every table and passives file of build/tables, relabelled to the kit nokit."""
    folder = tmp_path_factory.mktemp("nokit")
    archives = sorted(BUILT.glob("*.npz"))
    passives = sorted(BUILT.glob("passives.*.json"))
    assert archives and passives, "build the tables with make tables first"
    for path in archives:
        relabelled_archive(path, folder / path.name, "nokit")
    for path in passives:
        record = json.loads(path.read_text())
        record["kit"] = "nokit"
        (folder / path.name).write_text(json.dumps(record))
    return folder


def test_relabelled_archive_keeps_its_values(nokit_tables):
    """The copy differs from its source in the kit alone."""
    name = sorted(BUILT.glob("*.npz"))[0].name
    with np.load(BUILT / name) as source, np.load(nokit_tables / name) as copy:
        assert np.array_equal(source["values"], copy["values"])
        before, after = json.loads(str(source["settings"])), json.loads(str(copy["settings"]))
    assert after.pop("kit") == "nokit" and before.pop("kit") == "ihp-sg13g2"
    assert before == after


@pytest.mark.parametrize("command", ["predict", "study"])
def test_tables_of_another_kit_are_refused(nokit_tables, command):
    message = refused([command, "--design", str(DESCRIPTION), "--limits", str(LIMITS),
                       "--tables", str(nokit_tables)])
    assert re.search(r"built for other settings \(kit 'nokit', now 'ihp-sg13g2'\)", message), message


def test_passives_of_another_kit_are_refused(nokit_tables, tmp_path):
    """Tables of the kit beside passives of another still fail, naming the passives file."""
    for path in BUILT.glob("*.npz"):
        (tmp_path / path.name).symlink_to(path)
    for path in nokit_tables.glob("passives.*.json"):
        (tmp_path / path.name).write_text(path.read_text())
    message = refused(["predict", "--design", str(DESCRIPTION), "--limits", str(LIMITS), "--tables", str(tmp_path)])
    assert "passives." in message and "kit 'nokit', now 'ihp-sg13g2'" in message, message


# ----------------------------------------------------------------------------
# One checked path for the description
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pattern, replacement, words", [
    (r"^pair_w\s*=.*$", "pair_w = 5000e-6", "sizes.pair_w = 0.005 outside 2e-06 to 0.002"),
    (r"^pair_w\s*=.*$", "", "sizes.pair_w missing"),
    (r"^cc_side\s*=.*$", "cc_side = -45e-6", "sizes.cc_side = -4.5e-05 outside"),
    (r"^step_ramp\s*=.*$", "step_ramp = [100e-9]\nstep_rmap = [100e-9]", "unknown grid step_rmap"),
    (r"^\[sizes\]$", "[sizing]\nmo_fingers = 1400\n\n[sizes]", "unknown table or key sizing"),
    (r"^\[fixed\]$", "[fixed]\nvout_target = 1.2", "unknown fixed vout_target"),
    (r"^bias_resistor\s*=.*$", 'bias_resistor = "rsil"', "fixed.bias_resistor is 'rsil', not one of rhigh, rppd"),
])
def test_apply_and_predict_refuse_a_description_alike(tmp_path, pattern, replacement, words):
    """welt apply, predict and study stop on the same fault of welt.toml with the same line."""
    path = tmp_path / "welt.toml"
    text, count = re.subn(pattern, replacement, DESCRIPTION.read_text(), count=1, flags=re.MULTILINE)
    assert count == 1
    path.write_text(text)
    messages = [refused([command, "--design", str(path), "--limits", str(LIMITS), "--tables", str(BUILT)])
                for command in ("predict", "study")]
    parser = argparse.ArgumentParser()
    apply.configure(parser)
    args = parser.parse_args(["--check", "--design", str(path), "--limits", str(LIMITS),
                              "--mapping", str(ROOT / "design/ldo/instances.toml"),
                              "--schematics", str(ROOT / "design/ldo")])
    with pytest.raises(SystemExit) as stop:
        args.run(args)
    messages.append(stop.value.code)
    assert messages[0] == messages[1] == messages[2], messages
    assert words in messages[0] and str(path) in messages[0]
