# ============================================================================
# test_apply.py  Sizes written into the xschem schematics
# ============================================================================

import argparse
import shutil
import subprocess
import sys

import pytest

from conftest import LIMITS, ROOT
from welt import apply

CASES = ROOT / "tests/cases/apply"


@pytest.fixture
def folder(tmp_path):
    for path in CASES.iterdir():
        shutil.copy(path, tmp_path / path.name)
    return tmp_path


def run(folder, *options, mapping=None, sizing=None, schematics=None):
    parser = argparse.ArgumentParser()
    apply.configure(parser)
    args = parser.parse_args([
        "--mapping", str(mapping or folder / "instances.toml"),
        "--design", str(sizing or folder / "sizing.toml"),
        "--schematics", str(schematics or folder),
        "--limits", str(LIMITS),
        *options,
    ])
    args.run(args)


def snapshot(folder):
    return {path.name: path.read_bytes() for path in sorted(folder.iterdir())}


def fails(folder, *words, options=(), **paths):
    """Runs apply, expects a one-line error holding every word and no file touched."""
    before = snapshot(folder)
    with pytest.raises(SystemExit) as caught:
        run(folder, *options, **paths)
    message = caught.value.code
    assert isinstance(message, str) and message.startswith("welt: ") and "\n" not in message, message
    for word in words:
        assert word in message, message
    assert snapshot(folder) == before
    return message


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def expected(name, replacements):
    text = (CASES / name).read_text()
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


AMP = [
    ("l=0.45u", "l=0.5u"),
    ("w=2200u", "w=3080u"),
    ("ng=1000", "ng=1400"),
    ("l = 1u", "l = 0.45u"),
    ('w="10u"', 'w="43.935u"'),
    ("ng=1 m=1", "ng=2 m=1"),
    ("w=0.5e-6", "w=0.5u"),
    ("l=0.96e-6", "l=12.345u"),
    ("b=0", "b=1"),
    ("w=7.0e-6", "w=45u"),
    ("l=7.0e-6", "l=45u"),
]
TOP = [("name=xamp[1:0]", "name=xamp[3:0]")]


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("metres, text", [
    (3080e-6, "3080u"),
    (1400 * 2.2e-6, "3080u"),
    (0.5e-6, "0.5u"),
    (43.935e-6, "43.935u"),
    (0.3e-6, "0.3u"),
    (1.2324e-6, "1.23u"),
    (1.2326e-6, "1.235u"),
    (5e-9, "0.005u"),
    (2.6e-9, "0.005u"),
])
def test_length_on_the_grid(metres, text):
    assert apply.length(metres) == text


@pytest.mark.parametrize("metres", [0.0, -1e-6, 2.4e-9])
def test_length_not_positive(metres):
    with pytest.raises(apply.ApplyError):
        apply.length(metres)


@pytest.mark.parametrize("key, value, text", [
    ("ng", 8 + 0.9e-9, "8"),
    ("ng", 8 - 0.9e-9, "8"),
    ("ng", 1.0, "1"),
    ("m", 1.0, "1"),
    ("b", 0.0, "0"),
    ("b", 3.0, "3"),
])
def test_whole_numbers(key, value, text):
    assert apply.formatted(key, value) == text


@pytest.mark.parametrize("key, value", [
    ("ng", 8 + 1.1e-9),
    ("ng", 8 - 1.1e-9),
    ("ng", 0.0),
    ("m", 0.0),
    ("b", -1.0),
])
def test_whole_numbers_refused(key, value):
    with pytest.raises(apply.ApplyError):
        apply.formatted(key, value)


@pytest.mark.parametrize("value, text", [
    (1e-12, "1e-12"),
    (2.5e6, "2.5e6"),
    (1234567.0, "1.23457e6"),
    (0.1, "0.1"),
    (-3.0, "-3"),
])
def test_other_attributes_in_spice_form(value, text):
    assert apply.formatted("value", value) == text


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

VALUES = {"fingers": 1400.0, "width": 2.2e-6, "units": 5.0}


@pytest.mark.parametrize("expression, value", [
    ("fingers * width", 1400 * 2.2e-6),
    ("-(units - 7) ** 2 / 2", -2.0),
    ("round(units / 2)", 3.0),
    ("round(-units / 2)", -3.0),
    ("round(units / 2 - 0.01)", 2.0),
    ("min(units, 3) + max(units, 3)", 8.0),
    ("max(3, units)", 5.0),
    ("min(3, units)", 3.0),
    (" 2e-6 ", 2e-6),
    (7, 7.0),
    (0.5e-6, 0.5e-6),
])
def test_expression(expression, value):
    assert apply.evaluate(expression, VALUES) == pytest.approx(value, rel=1e-15)


@pytest.mark.parametrize("expression, words", [
    ("fingers *", "garbled"),
    ("", "garbled"),
    ("nothing * 2", "unknown size nothing"),
    ("abs(units)", "not allowed"),
    ("__import__('os')", "not allowed"),
    ("units.real", "not allowed"),
    ("[units][0]", "not allowed"),
    ("'1e-6'", "not allowed"),
    ("True", "not allowed"),
    ("+units", "not allowed"),
    ("units % 2", "not allowed"),
    ("units > 2", "not allowed"),
    ("round(units, 1)", "one argument"),
    ("max(units)", "2 or more"),
    ("max(units, key=units)", "2 or more"),
    ("units / (units - 5)", "divides by zero"),
    ("(-units) ** 0.5", "no finite number"),
    ("10.0 ** 400", "no finite number"),
    ("1e308 * 10", "no finite number"),
])
def test_expression_refused(expression, words):
    with pytest.raises(apply.ApplyError, match=words.replace("*", r"\*")):
        apply.evaluate(expression, VALUES)


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def test_only_the_values_change(folder, capsys):
    run(folder)
    assert (folder / "amp.sch").read_text() == expected("amp.sch", AMP)
    assert (folder / "top.sch").read_text() == expected("top.sch", TOP)
    assert (folder / "frame.sch").read_bytes() == (CASES / "frame.sch").read_bytes()
    output = capsys.readouterr().out
    assert f"{folder / 'amp.sch'} (11 values)" in output
    assert f"{folder / 'top.sch'} (1 value)" in output


def test_second_run_changes_nothing(folder, capsys):
    run(folder)
    after = snapshot(folder)
    capsys.readouterr()
    run(folder)
    assert snapshot(folder) == after
    assert capsys.readouterr().out.strip() == "welt apply: 2 schematics already match " + str(folder / "sizing.toml")


def test_check_reports_differences_and_writes_nothing(folder, capsys):
    message = fails(folder, "12 values in 2 of 2 schematics differ", options=["--check"])
    assert message.endswith("run welt apply")
    lines = capsys.readouterr().out.splitlines()
    assert f"{folder / 'amp.sch'} M1 w: 2200u -> 3080u" in lines
    assert f"{folder / 'amp.sch'} M2 w: 10u -> 43.935u" in lines
    assert f"{folder / 'top.sch'} xamp name: xamp[1:0] -> xamp[3:0]" in lines
    assert len(lines) == 12


def test_check_exit_status(folder):
    script = "import argparse, sys; from welt import apply; parser = argparse.ArgumentParser();" \
             " apply.configure(parser); args = parser.parse_args(sys.argv[1:]); args.run(args)"
    options = ["--check", "--mapping", str(folder / "instances.toml"), "--design", str(folder / "sizing.toml"),
               "--schematics", str(folder), "--limits", str(LIMITS)]
    before = snapshot(folder)
    result = subprocess.run([sys.executable, "-c", script, *options], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 1, result.stderr
    assert result.stderr.startswith("welt: 12 values"), result.stderr
    assert len(result.stdout.splitlines()) == 12
    assert snapshot(folder) == before


def test_check_passes_once_applied(folder, capsys):
    run(folder)
    capsys.readouterr()
    run(folder, "--check")
    assert capsys.readouterr().out.strip() == "welt apply: 2 schematics match " + str(folder / "sizing.toml")


def test_check_catches_one_changed_size(folder, capsys):
    run(folder)
    edit(folder / "sizing.toml", "tail_units            = 4", "tail_units            = 5")
    capsys.readouterr()
    fails(folder, "2 values in 2 of 2 schematics differ", options=["--check"])
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"{folder / 'amp.sch'} R1 b: 1 -> 2", f"{folder / 'top.sch'} xamp name: xamp[3:0] -> xamp[4:0]"]


def test_count_sets_the_range(folder):
    edit(folder / "instances.toml", 'count = "tail_units"', "count = 1")
    run(folder)
    assert "{name=xamp[0:0]}" in (folder / "top.sch").read_text()


# ----------------------------------------------------------------------------
# Refusals, each leaving every file as it was
# ----------------------------------------------------------------------------

def test_unknown_instance(folder):
    edit(folder / "instances.toml", "[top.xamp]", "[top.xnone]")
    fails(folder, "top.sch", "no instance xnone")


def test_unknown_attribute(folder):
    edit(folder / "instances.toml", 'ng = "mo_fingers"', 'ng = "mo_fingers"\nnf = "mo_fingers"')
    fails(folder, "amp.sch", "instance M1", "no attribute nf")


def test_unsized_kit_device(folder):
    edit(folder / "instances.toml", '[amp.C1]\nw  = "cc_side"\nl  = "cc_side"\n', "")
    fails(folder, "amp.sch", "C1 (cap_cmim) is unsized")


def test_schematic_without_entries(folder):
    (folder / "extra.sch").write_text((CASES / "amp.sch").read_text())
    fails(folder, "extra.sch", "M1 (sg13_hv_pmos) is unsized", "no entries for extra")


def test_duplicate_instance_name(folder):
    edit(folder / "amp.sch", "{name=M2 ", "{name=m1 ")
    fails(folder, "amp.sch", "M1 (line 15) and m1 (line 23) share a name")


def test_attribute_given_twice(folder):
    edit(folder / "amp.sch", "ng=1 m=1", "ng=1 w=2u m=1")
    fails(folder, "amp.sch", "instance M2", "gives w twice")


def test_unknown_size(folder):
    edit(folder / "instances.toml", 'l  = "pair_l"', 'l  = "pair_length"')
    fails(folder, "[amp.M2] l", "unknown size pair_length")


def test_choice_is_no_size(folder):
    edit(folder / "instances.toml", 'l  = "pair_l"', 'l  = "compensation"')
    fails(folder, "[amp.M2] l", "unknown size compensation")


@pytest.mark.parametrize("expression", ["abs(pair_l)", "pair_l.real", "open('x')"])
def test_forbidden_expression(folder, expression):
    edit(folder / "instances.toml", 'l  = "pair_l"', f'l  = "{expression}"')
    fails(folder, "[amp.M2] l", "not allowed")


def test_garbled_expression(folder):
    edit(folder / "instances.toml", 'l  = "pair_l"', 'l  = "pair_l *"')
    fails(folder, "[amp.M2] l", "garbled expression")


def test_fractional_finger_count(folder):
    edit(folder / "instances.toml", "ng = 2", 'ng = "tail_units / 3"')
    fails(folder, "[amp.M2] ng", "not a whole number")


def test_zero_finger_count(folder):
    edit(folder / "instances.toml", "ng = 2", "ng = 0")
    fails(folder, "[amp.M2] ng", "below 1")


@pytest.mark.parametrize("expression", ['"-pair_w"', "0"])
def test_length_not_positive_in_mapping(folder, expression):
    edit(folder / "instances.toml", 'w  = "pair_w"', f"w  = {expression}")
    fails(folder, "[amp.M2] w", "not positive")


def test_count_below_one(folder):
    edit(folder / "instances.toml", 'count = "tail_units"', 'count = "tail_units - 4"')
    fails(folder, "[top.xamp] count", "below 1")


def test_count_without_range(folder):
    edit(folder / "top.sch", "name=xamp[1:0]", "name=xamp")
    fails(folder, "[top.xamp] count", "without a range")


def test_count_on_kit_device(folder):
    edit(folder / "instances.toml", "ng = 2", "count = 2")
    fails(folder, "[amp.M2] count", "own subcircuits")


def test_m_on_own_subcircuit(folder):
    edit(folder / "top.sch", "{name=xamp[1:0]}", "{name=xamp[1:0] m=1}")
    edit(folder / "instances.toml", 'count = "tail_units"', 'count = "tail_units"\nm = 2')
    fails(folder, "[top.xamp] m", "never written on an own subcircuit")


def test_name_is_not_mapped(folder):
    edit(folder / "instances.toml", "ng = 2", "name = 2")
    fails(folder, "[amp.M2] name", "not a size")


def test_missing_mapping_file(folder):
    (folder / "instances.toml").unlink()
    fails(folder, "no mapping file")


@pytest.mark.parametrize("text, words", [
    ("[amp.M1\nw = 1\n", "instances.toml"),
    ("[amp.M1]\nw = \n", "instances.toml"),
    ("amp = 1\n", "not a table of instances"),
    ("[amp]\nM1 = 1\n", "amp.M1 is not a table of attributes"),
    ("[amp.M1]\n", "sets no attribute"),
    ("[amp.M1]\nw = true\n", "neither an expression nor a number"),
    ('["../amp".M1]\nw = 1\n', "not a table of instances"),
    ("# nothing\n", "names no schematic"),
])
def test_garbled_mapping_file(folder, text, words):
    (folder / "instances.toml").write_text(text)
    fails(folder, words)


def test_missing_schematic(folder):
    (folder / "instances.toml").write_text((CASES / "instances.toml").read_text() + "\n[nothing.M1]\nw = 1e-6\n")
    fails(folder, "[nothing]", "nothing.sch, which does not exist")


def test_missing_schematics_folder(folder):
    fails(folder, "no schematics folder", schematics=folder / "absent")


def test_missing_sizing_file(folder):
    (folder / "sizing.toml").unlink()
    fails(folder, "no description file", "sizing.toml")


@pytest.mark.parametrize("old, new, words", [
    ("[sizes]", "[sizes", "sizing.toml"),
    ("[sizes]", "[other]", "no [sizes] table"),
    ("tail_units            = 4", 'tail_units            = "4"', "sizes.tail_units is not a number"),
    ("tail_units            = 4", "tail_units            = nan", "sizes.tail_units is not a number: nan"),
    ("tail_units            = 4", "tail_units            = 4\npass_l = 1e-6", "unknown sizes pass_l"),
])
def test_garbled_sizing_file(folder, old, new, words):
    edit(folder / "sizing.toml", old, new)
    fails(folder, "sizing.toml", words)


# The sizes that apply writes are held to the ranges of the description, and
# a fault names the description, as it does for welt predict.
@pytest.mark.parametrize("old, new, words", [
    ("pair_w                = 43.935e-6", "pair_w                = 5000e-6",
     "sizes.pair_w = 0.005 outside 2e-06 to 0.002"),
    ("pair_w                = 43.935e-6\n", "", "sizes.pair_w missing"),
    ("cc_side               = 45e-6", "cc_side               = -1e-6", "sizes.cc_side = -1e-06 outside 0 to 8e-05"),
    ("mo_fingers            = 1400", "mo_fingers            = 1400.5", "size mo_fingers must be a whole number"),
    ("pass_l             = 0.5e-6", "pass_l             = 5e-6", "fixed.pass_l = 5e-06 outside"),
    ("step_ramp     = [100e-9]", "step_ramp     = [100e-9]\nstep_rmap     = [100e-9]", "unknown grid step_rmap"),
    ("[sizes]", "[sizing]\nmo_fingers = 1400\n\n[sizes]", "unknown table or key sizing"),
])
def test_sizing_outside_the_description_rules(folder, old, new, words):
    edit(folder / "sizing.toml", old, new)
    message = fails(folder, "sizing.toml", words)
    assert "instances.toml" not in message


@pytest.mark.parametrize("old, new, words", [
    ("{name=M1 w=1u}", "{name=M1 w=1u", "no closing brace"),
    ('w="10u"', 'w="10u', "unterminated quote"),
    ("C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=VIN}", "C {devices/iopin.sym} -300 -200 0 1", "instance without"),
    ("\n]\n", "\n", "embedded symbol not closed"),
    ("name=M1\nl=0.45u", "l=0.45u", "instance without a name"),
])
def test_garbled_schematic(folder, old, new, words):
    edit(folder / "amp.sch", old, new)
    fails(folder, "amp.sch", words)


# ----------------------------------------------------------------------------
# Committed design
# ----------------------------------------------------------------------------

def test_committed_schematics_match_the_sizing(capsys):
    parser = argparse.ArgumentParser()
    apply.configure(parser)
    args = parser.parse_args(["--check",
                              "--design", str(ROOT / "design/ldo/welt.toml"),
                              "--mapping", str(ROOT / "design/ldo/instances.toml"),
                              "--schematics", str(ROOT / "design/ldo"),
                              "--limits", str(LIMITS)])
    try:
        args.run(args)
    except SystemExit as error:
        pytest.fail(f"{error.code}\n{capsys.readouterr().out}\nThe schematics in design/ldo must hold the sizes of"
                    " design/ldo/welt.toml (ldo_pass.sch with Mo of 1400 and MS of 8 fingers), and every kit"
                    " device needs a table in design/ldo/instances.toml.")
