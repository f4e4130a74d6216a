# ============================================================================
# bode.py  Loop gain of the schematic beside Welt's prediction
# ============================================================================

from pathlib import Path

import numpy as np

from . import loop, ngspice, passives

DECK = Path("benches/ldo/loop.sp")


class BodeError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def deck(bench, netlist, corner, load, cload):
    """The loop bench with the kit's models of one corner, writing its curve."""
    lines = Path(bench).read_text().splitlines()
    models = ngspice.models()
    head = [f".lib {models}/cornerMOShv.lib mos_{corner.process}",
            f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
            *(f".lib {models}/{library}" for library in passives.libraries(corner)),
            f".temp {corner.temp:g}",
            f".include {Path(netlist).resolve()}",
            f".param vdd = {corner.vdd:g} iload = {load:.6g} cload = {cload:.6g}"]
    if ".endc" not in lines:
        raise BodeError(f"{bench} has no .endc")
    end = lines.index(".endc")
    body = lines[1:end] + ["wrdata bode.txt loop_db loop_deg"] + lines[end:]
    return "\n".join([lines[0], *head, *body, ""])


def simulated(netlist, corner, load, cload, folder, bench=DECK):
    """Frequency, magnitude (dB) and phase (deg) of the schematic's loop gain."""
    folder = Path(folder)
    output = ngspice.run(deck(bench, netlist, corner, load, cload), folder, timeout=600)
    figures = ngspice.figures(output, ("pm_deg", "ugf_hz"))
    path = folder / "bode.txt"
    if not path.is_file():
        raise BodeError(f"ngspice wrote no curve in {folder}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BodeError(f"{path} is garbled ({error})")
    # wrdata writes the frequency before each of the two vectors
    if data.shape[1] != 4 or data.shape[0] < 10 or not np.array_equal(data[:, 0], data[:, 2]):
        raise BodeError(f"{path} holds no curve of frequency, magnitude and phase")
    frequency, magnitude, phase = data[:, 0], data[:, 1], data[:, 3]
    return frequency, magnitude, phase, figures


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def predicted(description, model, corner, load, cload, frequencies):
    """Welt's loop gain at SENSE for the described design at one point."""
    op = loop.operating_point(description.batch(), loop.fixed_inputs(description), corner, model[corner.name], [load])
    if not op["valid"].all():
        raise BodeError(f"the described design leaves the tables at {corner.name}, {load:g} A")
    items = loop.elements(op, np.asarray(cload), description.compensation, "sense")
    conductance, capacitance = loop.matrices(items, op["vin"].shape, "sense")
    gain, _ = loop.responses(conductance, capacitance, frequencies)
    gain = gain[0, 0]
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase = phase - 360 * np.round(phase[0] / 360)
    margin, ugf, _ = loop.margins(gain[None, :], frequencies)
    return magnitude, phase, {"pm_deg": float(margin[0]), "ugf_hz": float(ugf[0])}


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(description, model, netlist, corner, load, cload, folder, work):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, magnitude, phase, bench = simulated(netlist, corner, load, cload, work)
    welt_magnitude, welt_phase, welt = predicted(description, model, corner, load, cload, frequency)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))
    upper.semilogx(frequency, magnitude, label=f"ngspice, schematic (pm {bench['pm_deg']:.1f} deg)")
    upper.semilogx(frequency, welt_magnitude, "--", label=f"Welt (pm {welt['pm_deg']:.1f} deg)")
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("loop gain (dB)")
    upper.legend(fontsize=8)
    lower.semilogx(frequency, phase)
    lower.semilogx(frequency, welt_phase, "--")
    lower.axhline(-180, color="grey", linewidth=0.5)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.set_title(f"Loop opened at SENSE, {corner.name}, {load * 1e3:g} mA, {cload * 1e12:g} pF")
    for axis in (upper, lower):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"bode_{corner.name}_{load * 1e6:g}u_{cload * 1e12:g}p.png"
    figure.savefig(target, dpi=110)
    plt.close(figure)
    return target, bench, welt
