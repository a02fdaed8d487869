#!/usr/bin/env python3
"""Draw the datasheet figures of tia from the waveforms of one signoff run.

Every file is read and checked against the run's judged values before the first
figure is drawn, so a missing or garbled file stops the script with nothing written.
Each figure is stamped with the signoff version and the netlist hash of report.json.
"""

import argparse
import bisect
import csv
import io
import json
import math
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "sf_hot", "fs_cold")
STARTUP_CORNERS = ("tt", "ss_cold")
RAMPS = ("1e-06", "1e-05", "0.0001", "0.001")
READ_AFTER_RAMP = 20e-6
ZERO_READ = 20e-6
BAND = (0.95, 1.05)
NOISE_LIMIT_PA = 5.0
NOISE_SPAN = 24e6
PULSE_FALL = 100.5e-9
QUIESCENT_AT = 49e-9
RECOVERY_BAND = 0.10

HEADERS = {
    "startup_wave": ("time", "v(vdd)", "iref_norm"),
    "startup_zero_wave": ("time", "v(vdd)", "iref_norm"),
    "noise_density": ("frequency", "inoise_spectrum", "onoise_spectrum"),
    "tran_outputs": ("time", "v(outp)", "v(outn)"),
}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SCRIPT = "doc/plots/datasheet.py"


class DataError(Exception):
    pass


# Reading the run

def read_table(path):
    """Columns of a wrdata file, keyed by the names of its header line."""
    path = Path(path)
    expected = HEADERS.get(path.name)
    if expected is None:
        raise DataError(f"{path}: no header is known for a file of this name")
    if not path.is_file():
        raise DataError(f"{path}: missing")

    with path.open() as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise DataError(f"{path}: empty")
    header = tuple(lines[0].split())
    if header != expected:
        raise DataError(f"{path}:1: header is {' '.join(header) or '(blank)'}, "
                        f"expected {' '.join(expected)}")

    columns = [[] for _ in expected]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise DataError(f"{path}:{number}: {len(fields)} fields, expected {len(expected)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(x) for x in numbers):
            raise DataError(f"{path}:{number}: value that is not finite in {line.strip()!r}")
        for column, x in zip(columns, numbers):
            column.append(x)

    if len(columns[0]) < 2:
        raise DataError(f"{path}: fewer than two data lines")
    if any(b < a for a, b in zip(columns[0], columns[0][1:])):
        raise DataError(f"{path}: the {expected[0]} column goes backwards")
    return dict(zip(expected, columns))


def read_values(path):
    """Judged values of values.csv, keyed by (row, where)."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DataError(f"{path}:1: header is {','.join(header or [])}, "
                            f"expected {','.join(VALUES_HEADER)}")
        for fields in reader:
            number = reader.line_num
            if len(fields) != len(VALUES_HEADER):
                raise DataError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
            try:
                value = float(fields[2])
            except ValueError:
                raise DataError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
            values.setdefault((fields[0], fields[1]), []).append(value)
    return values


def judged(values, row, where, path):
    found = values.get((row, where))
    if not found:
        raise DataError(f"{path}: no value of row {row} at {where}, so that run is absent")
    return found[0]


def read_stamp(path):
    """signoff's version and the start of the netlist hash, as one line."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DataError(f"{path}:{error.lineno}: not JSON ({error.msg})") from None
    version = report.get("version") if isinstance(report, dict) else None
    inputs = report.get("inputs") if isinstance(report, dict) else None
    digest = inputs.get("netlist/tia.spice") if isinstance(inputs, dict) else None
    if not isinstance(version, str) or not version:
        raise DataError(f"{path}: no signoff version")
    if not isinstance(digest, str) or len(digest) != 64 or any(c not in "0123456789abcdef" for c in digest):
        raise DataError(f"{path}: no sha256 of netlist/tia.spice in inputs")
    return f"signoff {version}, netlist/tia.spice {digest[:12]}"


# Reading the curves

def interpolate(xs, ys, x, path="data"):
    k = bisect.bisect_left(xs, x)
    if k == 0 or k == len(xs):
        if k < len(xs) and xs[k] == x:
            return ys[k]
        raise DataError(f"{path}: {x:g} lies outside the data ({xs[0]:g} to {xs[-1]:g})")
    x0, x1, y0, y1 = xs[k - 1], xs[k], ys[k - 1], ys[k]
    return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def first_reach(times, ys, level):
    """Time at which ys first reaches level, interpolated, or None."""
    for k in range(1, len(ys)):
        if ys[k - 1] < level <= ys[k]:
            return times[k - 1] + (times[k] - times[k - 1]) * (level - ys[k - 1]) / (ys[k] - ys[k - 1])
    return times[0] if ys[0] >= level else None


def last_exit(times, distances):
    """Time after which distances stays at or below zero, interpolated, or None if it never leaves."""
    last = None
    for k in range(1, len(distances)):
        a, b = distances[k - 1], distances[k]
        if (a > 0) != (b > 0):
            last = times[k - 1] + (times[k] - times[k - 1]) * a / (a - b)
    if distances[-1] > 0:
        return times[-1]
    return last


def agree(what, ours, theirs, tolerance, path):
    if abs(ours - theirs) > tolerance:
        raise DataError(f"{path}: {what} reads {ours:.6g} from the waveform against {theirs:.6g} judged, "
                        "so the waveform and values.csv come from different runs")


# Loading every figure's data

def load(run):
    run = Path(run)
    spec = run / "spec"
    values_path = spec / "values.csv"
    values = read_values(values_path)
    data = {"stamp": read_stamp(run / "report.json"), "startup": {}, "zero": {}, "noise": {}}

    for corner in STARTUP_CORNERS:
        for ramp in RAMPS:
            path = spec / "startup" / f"{corner}_tramp_{ramp}" / "startup_wave"
            wave = read_table(path)
            tramp = float(ramp)
            ours = interpolate(wave["time"], wave["iref_norm"], tramp + READ_AFTER_RAMP, path)
            agree(f"start-up at {corner}, tramp {ramp}", ours,
                  judged(values, "startup", f"{corner} tramp={ramp}", values_path), 1e-4, path)
            data["startup"][corner, ramp] = wave

        path = spec / "startup_zero" / corner / "startup_zero_wave"
        wave = read_table(path)
        ours = interpolate(wave["time"], wave["iref_norm"], ZERO_READ, path)
        agree(f"zero-state start at {corner}", ours,
              judged(values, "startup_zero_state", corner, values_path), 1e-4, path)
        data["zero"][corner] = wave

    for corner in CORNERS:
        path = spec / "noise" / corner / "noise_density"
        wave = read_table(path)
        f, density = wave["frequency"], wave["inoise_spectrum"]
        power = sum((f[k + 1] - f[k]) * (density[k] ** 2 + density[k + 1] ** 2) / 2 for k in range(len(f) - 1))
        ours = math.sqrt(power / NOISE_SPAN) * 1e12
        theirs = judged(values, "noise", corner, values_path)
        agree(f"noise average at {corner}", ours, theirs, 0.01 * theirs, path)
        data["noise"][corner] = (wave, theirs)

    path = spec / "tran" / "tt" / "tran_outputs"
    wave = read_table(path)
    times = wave["time"]
    exits = []
    for name in ("v(outp)", "v(outn)"):
        quiescent = interpolate(times, wave[name], QUIESCENT_AT, path)
        band = RECOVERY_BAND * quiescent
        exits.append(last_exit(times, [abs(v - quiescent) - band for v in wave[name]]))
    if None in exits:
        raise DataError(f"{path}: an output never leaves its band, so this is not the pulse run")
    ours = (max(exits) - PULSE_FALL) * 1e9
    theirs = judged(values, "recovery", "tt", values_path)
    agree("recovery at tt", ours, theirs, 0.1, path)
    data["tran"] = (wave, theirs)
    return data


def summary(data):
    """The figures that the datasheet quotes, as read from the curves."""
    lines = []
    for corner in STARTUP_CORNERS:
        for ramp in RAMPS:
            wave = data["startup"][corner, ramp]
            reach = first_reach(wave["time"], wave["iref_norm"], BAND[0])
            if reach is None:
                lines.append(f"startup {corner} tramp {ramp}: never reaches 95%")
                continue
            vdd = interpolate(wave["time"], wave["v(vdd)"], reach)
            lines.append(f"startup {corner} tramp {ramp}: 95% at {reach * 1e6:.4g} us "
                         f"({reach / float(ramp):.3f} of the ramp, vdd {vdd:.2f} V), "
                         f"peak {max(wave['iref_norm']):.4f}")
        wave = data["zero"][corner]
        reach = first_reach(wave["time"], wave["iref_norm"], BAND[0])
        inside = last_exit(wave["time"], [max(BAND[0] - y, y - BAND[1]) for y in wave["iref_norm"]])
        if reach is None:
            lines.append(f"zero state {corner}: never reaches 95%")
            continue
        inside = wave["time"][0] if inside is None else inside
        lines.append(f"zero state {corner}: 95% at {reach * 1e9:.3g} ns, peak {max(wave['iref_norm']):.3f}, "
                     f"inside {BAND[0]}..{BAND[1]} from {inside * 1e9:.3g} ns")
    for corner in CORNERS:
        wave, average = data["noise"][corner]
        density = wave["inoise_spectrum"]
        lines.append(f"noise {corner}: {density[0] * 1e12:.2f} pA/rtHz at {wave['frequency'][0] / 1e6:.3g} MHz, "
                     f"{density[-1] * 1e12:.2f} at {wave['frequency'][-1] / 1e6:.4g} MHz, average {average:.2f}")
    wave, recovery = data["tran"]
    lines.append(f"recovery tt: {recovery:.1f} ns, quiescent "
                 f"{interpolate(wave['time'], wave['v(outp)'], QUIESCENT_AT):.4f} V")
    return lines


# Drawing


def write_png(figure, stamp, metadata, path):
    """A finished figure as a PNG with the run's stamp in its corner and `metadata` in its
    text fields; the figure is closed."""
    import matplotlib.pyplot as plt
    from PIL import Image
    from PIL.PngImagePlugin import PngInfo

    margin = 0.2 / figure.get_figheight()
    figure.get_layout_engine().set(rect=(0, margin, 1, 1 - margin))
    figure.text(0.995, 0.005, stamp, ha="right", va="bottom", fontsize=6, color="0.4")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)

    # A palette of 256 colours cuts the file to about a third with no visible change
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    info = PngInfo()
    for key, value in metadata.items():
        info.add_text(key, value)
    image.save(path, optimize=True, pnginfo=info)

def draw(data, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7,
                         "lines.linewidth": 1.0, "axes.grid": True, "grid.alpha": 0.3})
    stamp = data["stamp"]
    metadata = {"Software": f"{SCRIPT}, matplotlib {matplotlib.__version__}",
                "Comment": f"Generated by {SCRIPT} from the run of {stamp}. Do not edit, run make plots."}
    out.mkdir(parents=True, exist_ok=True)
    written = []

    def save(figure, name):
        path = out / name
        write_png(figure, stamp, metadata, path)
        written.append(path)

    # Start-up
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.6), layout="constrained")
    for row, corner in zip(axes, STARTUP_CORNERS):
        ramp_axis, zero_axis = row
        for ramp, colour in zip(RAMPS, ("C0", "C1", "C2", "C3")):
            wave = data["startup"][corner, ramp]
            tramp = float(ramp)
            x = [t / tramp for t in wave["time"]]
            ramp_axis.plot(x, wave["iref_norm"], color=colour, label=f"{tramp * 1e6:g} us")
        supply = data["startup"][corner, RAMPS[0]]
        vdd = supply["v(vdd)"][-1]
        ramp_axis.plot([t / float(RAMPS[0]) for t in supply["time"]], [v / vdd for v in supply["v(vdd)"]],
                       color="0.3", linestyle="--", label=f"supply / {vdd:g} V")
        ramp_axis.axhspan(*BAND, color="C2", alpha=0.12, linewidth=0)
        ramp_axis.set_xlim(0, 1.6)
        ramp_axis.set_ylim(-0.02, 1.12)
        ramp_axis.set_title(f"{corner}: supply ramp from 0 V, reference current over its DC value")
        ramp_axis.set_xlabel("time / ramp time")
        ramp_axis.set_ylabel("I_ref / I_ref(DC)")
        ramp_axis.legend(title="ramp time", loc="lower right", title_fontsize=7)

        wave = data["zero"][corner]
        points = [(t, y) for t, y in zip(wave["time"], wave["iref_norm"]) if t > 0]
        zero_axis.semilogx([t * 1e9 for t, _ in points], [y for _, y in points], color="C4")
        zero_axis.axhspan(*BAND, color="C2", alpha=0.12, linewidth=0)
        zero_axis.set_xlim(0.05, ZERO_READ * 1e9)
        zero_axis.set_ylim(-0.02, 1.05 * max(max(y for _, y in points), 1.12))
        zero_axis.text(0.98, 0.04, f"{wave['iref_norm'][0]:.1e} at t = 0", transform=zero_axis.transAxes,
                       ha="right", va="bottom", fontsize=7)
        zero_axis.set_title(f"{corner}: from the zero state, supply at {wave['v(vdd)'][0]:g} V throughout")
        zero_axis.set_xlabel("time (ns)")
        zero_axis.set_ylabel("I_ref / I_ref(DC)")
    save(figure, "startup.png")

    # Noise
    figure, axis = plt.subplots(figsize=(6, 3.6), layout="constrained")
    for corner, style in zip(CORNERS, ("-", "-", "-", "--", "--", "--")):
        wave, average = data["noise"][corner]
        axis.semilogx([f / 1e6 for f in wave["frequency"]], [d * 1e12 for d in wave["inoise_spectrum"]],
                      linestyle=style, label=f"{corner} (average {average:.2f})")
    axis.axhline(NOISE_LIMIT_PA, color="k", linestyle=":", label="limit of the 1 to 25 MHz average")
    axis.set_xlim(1, 25)
    axis.set_ylim(0, 6.5)
    axis.set_xticks([1, 2, 5, 10, 20, 25], ["1", "2", "5", "10", "20", "25"])
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("input-referred noise (pA/rtHz)")
    axis.set_title("input-referred current noise density, six corners")
    axis.legend(loc="upper left")
    save(figure, "noise.png")

    # Recovery
    wave, recovery = data["tran"]
    times = [t * 1e9 for t in wave["time"]]
    settled = PULSE_FALL * 1e9 + recovery
    figure, (whole, close) = plt.subplots(1, 2, figsize=(8, 3.4), layout="constrained")
    for name, colour in (("v(outp)", "C0"), ("v(outn)", "C1")):
        quiescent = interpolate(wave["time"], wave[name], QUIESCENT_AT)
        for axis in (whole, close):
            axis.plot(times, wave[name], color=colour, label=name)
        close.axhspan(quiescent * (1 - RECOVERY_BAND), quiescent * (1 + RECOVERY_BAND),
                      color="0.5", alpha=0.12, linewidth=0)
    for axis in (whole, close):
        axis.axvline(PULSE_FALL * 1e9, color="0.3", linestyle=":", label=f"falling edge, {PULSE_FALL * 1e9:g} ns")
        axis.axvline(settled, color="C3", linestyle="--", label=f"recovered, {settled:.1f} ns")
        axis.set_xlabel("time (ns)")
        axis.set_ylabel("output (V)")
    whole.set_xlim(0, 300)
    whole.set_title("tt: 300 uA, 50 ns photocurrent pulse from 50 ns")
    whole.legend(loc="center right")
    quiescent = interpolate(wave["time"], wave["v(outp)"], QUIESCENT_AT)
    close.set_xlim(90, 200)
    close.set_ylim(quiescent * 0.75, quiescent * 1.25)
    close.set_title(f"close up, with the 10% band around the quiescent {quiescent:.3f} V")
    close.annotate(f"{recovery:.1f} ns", xy=(settled, quiescent * 0.8), xytext=(settled + 8, quiescent * 0.8),
                   va="center", arrowprops={"arrowstyle": "->", "color": "C3"}, color="C3")
    save(figure, "recovery.png")
    return written


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet figures from one signoff run.")
    parser.add_argument("run", nargs="?", default="build/signoff/tia", help="run folder of signoff")
    parser.add_argument("--out", default="doc/img", help="folder for the PNG files")
    arguments = parser.parse_args()

    try:
        data = load(arguments.run)
    except DataError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    for line in summary(data):
        print(line)
    for path in draw(data, Path(arguments.out)):
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
