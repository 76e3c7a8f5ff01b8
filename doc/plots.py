"""Datasheet plots of dorbias, drawn from the benches of signoff runs."""

import argparse
import re
import subprocess
import sys
import tempfile
import textwrap
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import CODES, OUTPUT_VECTORS, OUTPUTS, MeasureError, read_table, run_ngspice  # noqa: E402
from model import MID_CODE, check_points  # noqa: E402
from psrr_post import HIGH, LOW, peak, read_sweep  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
OSDI = ROOT / "build" / "model" / "dorbias.osdi"

# the model bench's check sweeps by their index: mid-code at each check supply, and the other codes at 3.3 V
MODEL_SUPPLIES = {k: supply for k, (code, supply) in enumerate(check_points()) if code == MID_CODE}
MODEL_CODES = {k: code for k, (code, supply) in enumerate(check_points()) if code != MID_CODE and supply == 3.3}
MODEL_TYPICAL = check_points().index((MID_CODE, 3.3))
TEMPS = np.arange(-40, 126)

# the model run here must repeat the model bench's own numbers this closely, or its deck differs
MODEL_AGREEMENT = 1e-5

SIZE = (6, 4)
DPI = 100
CAPTION_CHARS = 110  # characters of 7 pt text across a 6 inch figure
EXTRACTED = "extracted macro"
MODEL = "model"


# Run folders

def point_folders(run, bench, corner):
    """Folders of one bench at one corner in a run, keyed by their changed conditions, e.g. {"temp": -40.0}."""
    bench_folder = Path(run) / "spec" / bench
    if not bench_folder.is_dir():
        raise MeasureError(f"{bench_folder} is missing (bench {bench} was not run)")

    points = {}
    for folder in sorted(bench_folder.iterdir()):
        if not folder.is_dir():
            continue
        if folder.name == corner:
            points[()] = folder
            continue
        if not folder.name.startswith(corner + "_"):
            continue
        fields = folder.name[len(corner) + 1:].split("_")
        if len(fields) % 2 or "sample" in fields:
            continue
        try:
            changes = tuple((name, float(value)) for name, value in zip(fields[::2], fields[1::2]))
        except ValueError:
            continue
        points[changes] = folder
    if not points:
        raise MeasureError(f"{bench_folder} holds no run at corner {corner}")
    return points


def point_folder(run, bench, corner, **conditions):
    """The one folder of a bench at a corner whose changed conditions include the ones given."""
    matches = [folder for changes, folder in point_folders(run, bench, corner).items()
               if all(dict(changes).get(name) == value for name, value in conditions.items())]
    wanted = ", ".join(f"{name} = {value:g}" for name, value in conditions.items()) or "its own conditions"
    if not matches:
        raise MeasureError(f"no run of bench {bench} at {corner} with {wanted}")
    if len(matches) > 1:
        raise MeasureError(f"{len(matches)} runs of bench {bench} at {corner} with {wanted}")
    return matches[0]


def temperatures(run, bench, corner):
    """The temperatures at which a bench ran at a corner, coldest first."""
    temps = sorted(dict(changes)["temp"] for changes in point_folders(run, bench, corner) if "temp" in dict(changes))
    if not temps:
        raise MeasureError(f"bench {bench} has no run at a set temperature at {corner}")
    return temps


def column(table, name, path, rows=None):
    values = table[name]
    if rows is not None and len(values) != rows:
        raise MeasureError(f"{path}: {len(values)} rows where {rows} are expected")
    return values


# Measures

def integrated_rms(frequency, density):
    """Noise integrated over a sweep, taking each step between two points as a power law."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise MeasureError(f"noise sweep has {frequency.shape} frequencies and {density.shape} densities")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("noise sweep holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise sweep frequencies are not positive and increasing")
    if np.any(density <= 0):
        raise MeasureError("noise density is not positive everywhere")

    power = density ** 2
    f0, f1, p0, p1 = frequency[:-1], frequency[1:], power[:-1], power[1:]
    exponent = np.log(p1 / p0) / np.log(f1 / f0)

    # p0 (f/f0)^a integrates to p0 f0 ((f1/f0)^(a+1) - 1) / (a+1), and to p0 f0 ln(f1/f0) at a = -1
    with np.errstate(divide="ignore", invalid="ignore"):
        general = p0 * f0 * ((f1 / f0) ** (exponent + 1) - 1) / (exponent + 1)
    flat = np.abs(exponent + 1) < 1e-9
    steps = np.where(flat, p0 * f0 * np.log(f1 / f0), general)
    return float(np.sqrt(steps.sum()))


def value_at_frequency(frequency, density, target):
    """Density at one frequency of the sweep, which must hold that frequency within 1 ppm."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(frequency / target - 1)))
    if abs(frequency[index] / target - 1) > 1e-6:
        raise MeasureError(f"noise sweep holds no point at {target:g} Hz")
    return float(density[index])


def change_pct(current):
    """(max - min) / mean of a current over a sweep, in %."""
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or len(current) < 2 or not np.all(np.isfinite(current)):
        raise MeasureError(f"compliance curve of shape {current.shape} cannot be measured")
    mean = np.mean(current)
    if mean <= 0:
        raise MeasureError(f"compliance curve has a mean of {mean:g} A")
    return float(100 * (current.max() - current.min()) / mean)


def check_agreement(ours, theirs, what, tolerance=MODEL_AGREEMENT):
    """Raise unless two runs of the model give the same currents."""
    ours, theirs = np.asarray(ours, dtype=float), np.asarray(theirs, dtype=float)
    if ours.shape != theirs.shape:
        raise MeasureError(f"{what}: {ours.shape} values against {theirs.shape}")
    error = np.max(np.abs(ours / theirs - 1))
    if not error <= tolerance:
        raise MeasureError(f"{what}: the model here differs from the model bench by {100 * error:.3g} %")
    return float(error)


# Model runs

def model_card(run, corner):
    path = point_folder(run, "model", corner) / "model.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    if not text.startswith(".model dorbias_fit dorbias"):
        raise MeasureError(f"{path}: not a card of the dorbias model")
    return text


def run_model(card, name, sweep, temp, code=MID_CODE, supply=3.3, vdd=3.3):
    """One dc sweep of the compiled model with the whole IP's pins and loads, as a table by name. The loads
    stay at the corner's vdd / 2 while the supply moves, as in the line and model benches."""
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing (make osdi)")
    outputs = " ".join(f"i_{out}" for out in OUTPUTS)
    deck = f"""* plots: model {name}
.param vdd={vdd}
.temp {temp}
.include {ROOT / 'benches' / 'pins.spice'}
.include {ROOT / 'benches' / 'taps.spice'}
.include {ROOT / 'benches' / 'loads.spice'}
vsup vdd_src 0 {{vdd}}
rsup vdd_src vdd 2
vgnd vss 0 0
{card}
ndut vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tap tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 tap_isrc0 tap_isrc1 dorbias_fit
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam code = {code}
reset
alter vsup dc = {supply}
{sweep}
{OUTPUT_VECTORS}
wrdata {name}.txt {outputs}
.endc
.end
"""
    with tempfile.TemporaryDirectory(prefix="dorbias-plots-") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(f"osdi '{OSDI}'\n")
        (folder / f"{name}.sp").write_text(deck)
        try:
            run_ngspice(folder / f"{name}.sp", timeout=300)
        except MeasureError as error:
            log = (folder / f"{name}.log").read_text()
            raise MeasureError(f"{error}:\n{log[-2000:]}") from None
        return read_table(folder / f"{name}.txt", [f"i_{out}" for out in OUTPUTS])


# Data of each plot

def temperature_data(run):
    """isnk0 at mid-code and 3.3 V over temperature at each corner, transistors and model."""
    curves = {}
    for corner in CORNERS:
        folder = point_folder(run, "model", corner)
        sides = []
        for kind in ("transistor", "model"):
            path = folder / f"{kind}_{MODEL_TYPICAL}.txt"
            table = read_table(path, ["temp-sweep", "i_isnk0"])
            if not np.allclose(column(table, "temp-sweep", path, len(TEMPS)), TEMPS):
                raise MeasureError(f"{path}: does not run from -40 to 125 C in 1 C steps")
            sides.append(table["i_isnk0"])
        curves[corner] = tuple(sides)
    return curves


def code_data(run, corner="tt"):
    """Each output over the 32 codes at 27 C and 3.3 V, from the trim bench and the model."""
    path = point_folder(run, "trim", corner, temp=27, vdd=3.3) / "trim.txt"
    table = read_table(path, ["code"] + [f"i_{out}" for out in OUTPUTS])
    if not np.array_equal(column(table, "code", path, CODES), np.arange(CODES)):
        raise MeasureError(f"{path}: codes are not 0 to {CODES - 1}")
    transistor = {out: table[f"i_{out}"] for out in OUTPUTS}

    card = model_card(run, corner)
    model = {out: np.empty(CODES) for out in OUTPUTS}
    for code in range(CODES):
        row = run_model(card, f"code{code}", "dc temp 27 27 1", 27, code=code)
        for out in OUTPUTS:
            model[out][code] = column(row, f"i_{out}", f"model at code {code}", 1)[0]

    # the model bench's own runs at the same codes, 27 C and 3.3 V
    folder = point_folder(run, "model", corner)
    for k, code in MODEL_CODES.items():
        path = folder / f"model_{k}.txt"
        check = read_table(path, ["temp-sweep", "i_isnk0"])
        check_agreement(model["isnk0"][[code]], check["i_isnk0"][column(check, "temp-sweep", path, len(TEMPS)) == 27],
                        f"code {code}")
    return transistor, model


def supply_data(run, corner="tt", temps=(-40, 27, 125)):
    """isnk0 and isrc0 over the supply at three temperatures: transistor points from the model bench
    at its check supplies, and the model swept from 2.97 to 3.63 V."""
    folder = point_folder(run, "model", corner)
    card = model_card(run, corner)
    supplies = np.array([MODEL_SUPPLIES[k] for k in sorted(MODEL_SUPPLIES)])
    data = {}
    tables = {}
    for kind in ("transistor", "model"):
        for k in MODEL_SUPPLIES:
            path = folder / f"{kind}_{k}.txt"
            tables[kind, k] = (read_table(path, ["temp-sweep", "i_isnk0", "i_isrc0"]), path)

    for temp in temps:
        points = {out: [] for out in ("isnk0", "isrc0")}
        for k, supply in MODEL_SUPPLIES.items():
            transistor, path = tables["transistor", k]
            row = column(transistor, "temp-sweep", path, len(TEMPS)) == temp
            for out in points:
                points[out].append(float(transistor[f"i_{out}"][row][0]))

            # the model run here must repeat the model bench at its own supplies
            bench, path = tables["model", k]
            row = column(bench, "temp-sweep", path, len(TEMPS)) == temp
            ours = run_model(card, f"check{k}_{temp}", f"dc temp {temp} {temp} 1", temp, supply=supply)
            check_agreement(ours["i_isnk0"], bench["i_isnk0"][row], f"{supply} V, {temp} C")

        sweep = run_model(card, f"supply_{temp}", "dc vsup 2.97 3.63 0.01", temp)
        voltage = column(sweep, "v-sweep", "model supply sweep", 67)
        data[temp] = (supplies, {out: np.array(values) for out, values in points.items()}, voltage,
                      {out: sweep[f"i_{out}"] for out in points})
    return data


def compliance_data(run, corner="tt"):
    """isnk0 and isrc0 against their terminal voltage, at 2.97 V and each temperature run."""
    data = {}
    for temp in temperatures(run, "compliance", corner):
        folder = point_folder(run, "compliance", corner, temp=temp, vdd=2.97)
        curves = {}
        for out in ("isnk0", "isrc0"):
            path = folder / f"compliance_{out}.txt"
            table = read_table(path, ["v-sweep", "iout"])
            voltage = table["v-sweep"]
            if len(voltage) < 10 or abs(voltage[0] - 1.0) > 1e-6 or abs(voltage[-1] - 1.97) > 1e-6:
                raise MeasureError(f"{path}: does not sweep 1.0 to 1.97 V")
            # i(vl) runs into the sink's terminal and out of the source's
            current = -table["iout"] if out.startswith("isnk") else table["iout"]
            if np.any(current <= 0):
                raise MeasureError(f"{path}: the output current has the wrong sign")
            curves[out] = (voltage, current)
        data[temp] = curves
    return data


def card_value(card, name):
    match = re.search(rf"\b{name}=([-+0-9.eE]+)", card)
    if not match:
        raise MeasureError(f"the model card has no {name}")
    return float(match.group(1))


def knee_data(run, corner="tt"):
    """out_mirror's isnk0 and isrc0 from 0 V to the supply, fed by the model bench's replica of the summing
    diode, with the model's knee and conductance from the same card."""
    folder = point_folder(run, "model", corner)
    card = model_card(run, corner)
    data = {}
    for out, side, scale in (("isnk0", "sinks", "v-sweep"), ("isrc0", "sources", "v_src")):
        path = folder / f"{side}.txt"
        table = read_table(path, [scale, "i_in", f"i(vm_{out})"])
        voltage, current, feed = table[scale], table[f"i(vm_{out})"], table["i_in"]
        if len(voltage) < 100 or abs(min(voltage)) > 1e-6:
            raise MeasureError(f"{path}: does not sweep the output from 0 V")
        if np.any(feed <= 0):
            raise MeasureError(f"{path}: the replica's feed current is not positive")
        order = np.argsort(voltage)
        voltage, current, feed = voltage[order], current[order], feed[order]
        supply = float(voltage[-1])
        kind = "snk" if out.startswith("isnk") else "src"
        knee, conductance = card_value(card, f"vk_{kind}"), card_value(card, f"g_{kind}")
        model = feed * np.tanh(voltage / knee) * (1 + conductance * (voltage - supply / 2))
        data[out] = (voltage, current, model)
    return data


def startup_data(run, corner="tt"):
    """isnk0 and isrc0 after a 10 us supply ramp, at each temperature run."""
    data = {}
    for temp in temperatures(run, "startup", corner):
        folder = point_folder(run, "startup", corner, temp=temp)
        path = folder / "startup_ramp10u.txt"
        table = read_table(path, ["time", "i_isnk0", "i_isrc0"])
        if len(table["time"]) < 100 or np.any(np.diff(table["time"]) <= 0):
            raise MeasureError(f"{path}: time does not increase over 100 points or more")
        stimulus = read_table(folder / "startup_ramp10u_param.txt", ["t_start", "t_ramp", "vdd_final"])
        data[temp] = (table, {name: float(stimulus[name][0]) for name in ("t_start", "t_ramp", "vdd_final")})
    return data


def psrr_data(run):
    """Each output's change per 100 mV on the supply at tt and at the corner with the highest peak up to 100 MHz."""
    sweeps = {corner: read_sweep(point_folder(run, "psrr", corner)) for corner in CORNERS}

    def worst(corner):
        frequency, curves = sweeps[corner]
        return max(peak(frequency, percent, LOW, HIGH)[0] for percent in curves.values())

    chosen = ["tt"] + [max((corner for corner in CORNERS if corner != "tt"), key=worst)]
    return {corner: sweeps[corner] for corner in chosen}


def noise_data(run, corner="tt"):
    """Output noise current density of isnk0 and isrc0, with its figures."""
    folder = point_folder(run, "noise", corner)
    data = {}
    for out in ("isnk0", "isrc0"):
        path = folder / f"noise_{out}.txt"
        table = read_table(path, ["frequency", "density"])
        frequency, density = table["frequency"], table["density"]
        if abs(frequency[0] / 10 - 1) > 1e-6 or abs(frequency[-1] / 1e7 - 1) > 1e-6:
            raise MeasureError(f"{path}: does not run from 10 Hz to 10 MHz")
        figures = {"1 kHz": value_at_frequency(frequency, density, 1e3),
                   "100 kHz": value_at_frequency(frequency, density, 1e5),
                   "rms": integrated_rms(frequency, density)}
        data[out] = (frequency, density, figures)
    return data


# Drawing

def figure(title):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, name, caption, folder):
    # the caption names the run, so it is wrapped to the figure's width and never cut off
    lines = textwrap.wrap(caption, width=CAPTION_CHARS)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.3", va="bottom")
    fig.tight_layout(rect=(0, 0.035 * len(lines) + 0.01, 1, 1))
    path = folder / name
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


def draw(data, label, noise_label, folder):
    written = []

    # temperature
    fig, axes = figure("isnk0 against temperature, mid-code, 3.3 V")
    for corner, (transistor, model) in data["temperature"].items():
        line, = axes.plot(TEMPS, 1e6 * model, lw=1)
        axes.plot(TEMPS[::5], 1e6 * transistor[::5], "o", ms=3, color=line.get_color())
        axes.text(TEMPS[-1] + 4, 1e6 * model[-1], corner, fontsize=8, va="center", color=line.get_color())
    axes.set_xlim(-45, 155)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("output current (uA)")
    written.append(save(fig, "temperature.png",
                        f"{label}, bench model. Points: {EXTRACTED}; lines: {MODEL} fitted at each corner.", folder))

    # code
    transistor, model = data["code"]
    fig, axes = figure("Output current against trim code, tt, 27 C, 3.3 V")
    codes = np.arange(CODES)
    axes.plot(codes, 1e6 * model["isnk0"], lw=1, color="C0", label=f"isnk0, {MODEL}")
    axes.plot(codes, 1e6 * transistor["isnk0"], "o", ms=3, color="C0", label=f"isnk0, {EXTRACTED}")
    axes.plot(codes, 1e6 * model["isrc0"], lw=1, color="C1", label=f"isrc0, {MODEL}")
    axes.plot(codes, 1e6 * transistor["isrc0"], "s", ms=3, mfc="none", color="C1", label=f"isrc0, {EXTRACTED}")
    axes.axhline(10, color="0.5", lw=0.8, ls="--")
    axes.set_xlabel("code (trim4..trim0)")
    axes.set_ylabel("output current (uA)")
    axes.legend(fontsize=8)
    written.append(save(fig, "code.png", f"{label}, benches trim and model. Points: {EXTRACTED}; lines: {MODEL}.", folder))

    # supply
    fig, axes = figure("Output current against supply, tt, mid-code")
    for k, (temp, (supplies, points, voltage, curves)) in enumerate(data["supply"].items()):
        for out, marker in (("isnk0", "o"), ("isrc0", "s")):
            axes.plot(voltage, 1e6 * curves[out], lw=1, color=f"C{k}", ls="-" if out == "isnk0" else ":",
                      label=f"{out}, {temp:g} C")
            axes.plot(supplies, 1e6 * points[out], marker, ms=4, mfc="none" if out == "isrc0" else None,
                      color=f"C{k}")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("output current (uA)")
    axes.legend(fontsize=7, ncol=3)
    written.append(save(fig, "supply.png",
                        f"{label}, bench model. Points: {EXTRACTED} at "
                        f"{', '.join(f'{supply:g}' for supply in MODEL_SUPPLIES.values())} V; lines: {MODEL}.", folder))

    # compliance: the knee of out_mirror on the left, the specification's window on the right
    fig, (knee_axes, axes) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    fig.suptitle("Output current against terminal voltage, tt", fontsize=10)
    for k, (out, (voltage, current, model)) in enumerate(data["knee"].items()):
        knee_axes.plot(voltage, 1e6 * model, lw=1, color=f"C{k}", label=f"{out}, {MODEL}")
        knee_axes.plot(voltage[::10], 1e6 * current[::10], "o", ms=2.5, color=f"C{k}", label=f"{out}, out_mirror")
    knee_axes.set_title("out_mirror on a replica diode, 3.3 V", fontsize=8)
    knee_axes.set_xlabel("terminal voltage from its rail (V)")
    knee_axes.set_ylabel("output current (uA)")
    knee_axes.grid(True, alpha=0.3)
    knee_axes.legend(fontsize=7)
    mean = []
    for k, (temp, curves) in enumerate(data["compliance"].items()):
        for out, style in (("isnk0", "-"), ("isrc0", "--")):
            voltage, current = curves[out]
            axes.plot(voltage, 1e6 * current, style, lw=1.2, color=f"C{k}",
                      label=f"{out}, {temp:g} C, {change_pct(current):.3f} %")
            mean.append(np.mean(current))
    centre = 1e6 * np.mean(mean)
    axes.set_ylim(0.97 * centre, 1.03 * centre)
    axes.set_title(f"whole circuit, 2.97 V, {EXTRACTED}", fontsize=8)
    axes.set_xlabel("terminal voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    written.append(save(fig, "compliance.png", f"{label}, benches model and compliance. Left: out_mirror, {MODEL}. "
                        f"Right: {EXTRACTED}.", folder))

    # start-up
    fig, axes = figure("Start-up after a 10 us supply ramp, tt")
    supply_axes = axes.twinx()
    for k, (temp, (table, stimulus)) in enumerate(data["startup"].items()):
        time = 1e6 * table["time"]
        axes.plot(time, 1e6 * table["i_isnk0"], lw=1.2, color=f"C{k}", label=f"isnk0, {temp:g} C")
        axes.plot(time, 1e6 * table["i_isrc0"], "--", lw=1.2, color=f"C{k}", label=f"isrc0, {temp:g} C")
    t_start, t_ramp, vdd = (stimulus[name] for name in ("t_start", "t_ramp", "vdd_final"))
    ramp_time = 1e6 * np.array([0, t_start, t_start + t_ramp, 40e-6])
    supply_axes.plot(ramp_time, [0, 0, vdd, vdd], color="0.5", lw=0.8)
    supply_axes.set_ylabel("supply, as driven (V)", color="0.4")
    supply_axes.set_ylim(0, 4)
    settle = 1e6 * (t_start + t_ramp * 2.97 / vdd + 20e-6)
    axes.axvline(settle, color="0.5", lw=0.8, ls=":")
    axes.set_xlim(0, 40)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("output current (uA)")
    axes.legend(fontsize=8, loc="lower right")
    written.append(save(fig, "startup.png",
                        f"{label}, bench startup. {EXTRACTED.capitalize()}. Dotted: 20 us after the supply passes 2.97 V.",
                        folder))

    # supply rejection
    fig, axes = figure("Change of the current in the load's 10 kOhm per 100 mV on the supply, mid-code")
    for k, (corner, (frequency, curves)) in enumerate(data["psrr"].items()):
        for out, style in (("isnk0", "-"), ("isrc0", "--")):
            percent, at = peak(frequency, curves[out], LOW, HIGH)
            axes.loglog(frequency, curves[out], style, lw=1.2, color=f"C{k}",
                        label=f"{out}, {corner}: peak {percent:.2f} % at {at / 1e6:.2g} MHz")
    axes.axhline(0.5, color="0.5", lw=0.8, ls=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("current in the load's 10 kOhm (% per 100 mV)")
    axes.legend(fontsize=7, loc="lower right")
    caption = f"{label}, bench psrr. {EXTRACTED.capitalize()}. Dotted: own row psrr_band, which ends at 100 MHz."
    written.append(save(fig, "psrr.png", caption, folder))

    # noise
    fig, axes = figure("Output noise current density, tt, mid-code")
    for out, (frequency, density, figures) in data["noise"].items():
        axes.loglog(frequency, 1e12 * density, lw=1.2,
                    label=f"{out}: {1e12 * figures['1 kHz']:.1f} pA/rtHz at 1 kHz, "
                          f"{1e9 * figures['rms']:.1f} nA rms 10 Hz to 10 MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise current density (pA/rtHz)")
    axes.legend(fontsize=8)
    written.append(save(fig, "noise.png", f"{noise_label}, bench noise. {EXTRACTED.capitalize()}, estimate from .noise.",
                        folder))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "dorbias"),
                        help="run folder, holding spec/BENCH/CORNER")
    parser.add_argument("--noise", help="run folder of the noise bench, which no row runs (default: run)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNGs")
    parser.add_argument("--label", help="the run as the captions name it (default: its folder)")
    parser.add_argument("--noise-label", help="the noise run as its caption names it (default: its folder)")
    args = parser.parse_args(argv)
    run, noise_run, out = Path(args.run), Path(args.noise or args.run), Path(args.out)

    try:
        for folder in (run, noise_run):
            if not (folder / "spec").is_dir():
                raise MeasureError(f"{folder}/spec is missing, so {folder} is not a run folder")

        # every table is read and checked before any plot is drawn
        data = {"temperature": temperature_data(run), "code": code_data(run), "supply": supply_data(run),
                "compliance": compliance_data(run), "knee": knee_data(run), "startup": startup_data(run), "psrr": psrr_data(run), "noise": noise_data(noise_run)}
    except (MeasureError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"plots: {error}")

    out.mkdir(parents=True, exist_ok=True)
    label = args.label or run_label(run)
    for path in draw(data, label, args.noise_label or run_label(noise_run), out):
        print(path)


def run_label(run):
    try:
        return f"Run {run.resolve().relative_to(ROOT)}"
    except ValueError:
        return f"Run {run}"


if __name__ == "__main__":
    main()
