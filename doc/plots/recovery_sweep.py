#!/usr/bin/env python3
"""Draw the recovery of tia against the height of its photocurrent pulse, with and without dynamic biasing.

The tran bench is run for each pulse height at tt and ss_cold, once on the netlist as it is
and once with M10 and M12 of both outputs taken out (K = 0). Every run is read and checked
against the figure that ngspice printed before anything is drawn, so one bad run stops the
script with no figure written.
"""

import argparse
import concurrent.futures
import csv
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402  the reader of wrdata files that the datasheet uses

SCRIPT = "doc/plots/recovery_sweep.py"
OUTPUTS = ("v(outp)", "v(outn)")
HEADER = ("time",) + OUTPUTS
WAVE = "tran_outputs"
DECK = "deck.sp"
LOG = "ngspice.log"

# Corner lines as src/pdk.rs writes them, numbers in the form of Rust's Display
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": "27", "vdd": "3.3"},
    "ss_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": "-40", "vdd": "3"},
}
CIRCUITS = ("design", "K = 0")
CIRCUIT_FOLDERS = {"design": "design", "K = 0": "k0"}

PULSE_LINE = ".param ipulse=300u"
PULSE_DEFINITION = re.compile(r"^\s*\.param\s+ipulse\s*=", re.IGNORECASE)
SPEC_PULSE_UA = 300.0
SWEEP_UA = (100.0, 2000.0)
SWEEP_POINTS = 20
PULSE_START = 50e-9
PULSE_FALL = 100.5e-9
QUIESCENT_AT = 49e-9
RUN_END = 500e-9
RECOVERY_BAND = 0.10
LIMIT_NS = 40.0
LOG_TOLERANCE_NS = 1.0

CORE = "tia_core"
DYNAMIC_BIAS = ("XM10a", "XM10b", "XM12a", "XM12b")


DataError = datasheet.DataError


# Decks

def sweep_pulses():
    """Pulse heights in uA, a log sweep and the specification's pulse, rounded as the deck writes them."""
    low, high = SWEEP_UA
    points = [low * (high / low) ** (k / (SWEEP_POINTS - 1)) for k in range(SWEEP_POINTS)]
    return sorted({float(f"{x:.6g}") for x in points + [SPEC_PULSE_UA]})


def pulse_text(pulse_ua):
    return f"{pulse_ua:.6g}u"


def set_pulse(bench, pulse_ua, path="bench"):
    """The bench with its pulse height line replaced."""
    lines = bench.split("\n")
    found = [k for k, line in enumerate(lines) if PULSE_DEFINITION.match(line)]
    if len(found) != 1:
        where = ", ".join(f"line {k + 1}" for k in found) or "nowhere"
        raise DataError(f"{path}: ipulse must be set exactly once by '{PULSE_LINE}', "
                        f"but it is set {len(found)} times ({where})")
    k = found[0]
    if lines[k].strip().lower() != PULSE_LINE:
        raise DataError(f"{path}:{k + 1}: reads '{lines[k].strip()}', expected '{PULSE_LINE}'")
    lines[k] = f".param ipulse={pulse_text(pulse_ua)}"
    return "\n".join(lines)


def deck_at(bench, netlist, corner, path="bench"):
    """The bench made runnable at one corner, as src/spice.rs bench_at writes it."""
    title, newline, rest = bench.partition("\n")
    if not newline:
        raise DataError(f"{path}: the bench has no title line")
    values = CORNERS[corner]
    return (f"{title} at {corner}\n"
            f".lib cornerMOShv.lib {values['mos']}\n"
            f".lib cornerRES.lib {values['res']}\n"
            f".lib cornerCAP.lib {values['cap']}\n"
            f".temp {values['temp']}\n"
            f".param vdd={values['vdd']}\n"
            f".include {netlist}\n"
            f"{rest}")


def without_dynamic_bias(netlist, path="netlist"):
    """The netlist with M10 and M12 of both outputs taken out of tia_core, and their continuation lines."""
    names = {name.lower() for name in DYNAMIC_BIAS}
    lines = netlist.split("\n")
    kept = []
    removed = {}
    inside = False
    dropping = False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        first = words[0].lower() if words else ""
        if dropping and first.startswith("+"):
            continue
        dropping = False
        if first == ".subckt" and len(words) > 1 and words[1].lower() == CORE:
            inside = True
        elif first == ".ends":
            inside = False
        elif inside and first in names:
            if first in removed:
                raise DataError(f"{path}:{number}: second instance line {words[0]} "
                                f"(first on line {removed[first]})")
            removed[first] = number
            dropping = True
            continue
        kept.append(line)

    if not removed:
        raise DataError(f"{path}: no instance line of {', '.join(DYNAMIC_BIAS)} in .subckt {CORE}, "
                        "so K = 0 cannot be made (an extracted netlist names its devices differently)")
    missing = [name for name in DYNAMIC_BIAS if name.lower() not in removed]
    if missing:
        raise DataError(f"{path}: .subckt {CORE} holds no instance line of {', '.join(missing)}, "
                        f"so K = 0 would be only partly made")
    return "\n".join(kept)


# Reading a run

def read_wave(path):
    """Columns of a tran_outputs file, read as datasheet.py reads the sign-off run's, with
    a time that must rise at every sample."""
    columns = datasheet.read_table(path)
    time = columns[HEADER[0]]
    for number, (a, b) in enumerate(zip(time, time[1:]), start=3):
        if b <= a:
            raise DataError(f"{path}:{number}: time {b:g} does not rise from {a:g}")
    return columns


def settling(times, values, name, path="data"):
    """Time at which one output comes back into its band for good, and whether that is only a lower bound."""
    quiescent = datasheet.interpolate(times, values, QUIESCENT_AT, path)
    if quiescent <= 0:
        raise DataError(f"{path}: {name} is {quiescent:g} V at {QUIESCENT_AT * 1e9:g} ns, "
                        "so a band of 10% of it means nothing")
    distances = [abs(v - quiescent) - RECOVERY_BAND * quiescent for v in values]

    if not any(d > 0 for t, d in zip(times, distances) if PULSE_START < t <= PULSE_FALL):
        raise DataError(f"{path}: {name} never leaves its band during the pulse, so this is not a pulse run")
    if distances[-1] > 0:
        return times[-1], True
    # The last crossing back in, as the bench's cross=last finds it, read as the datasheet reads it
    return datasheet.last_exit(times, distances), False


def recovery(wave, path="data"):
    """Recovery in ns after the falling edge, the later of the two outputs, and whether it is a lower bound."""
    times = wave["time"]
    if abs(times[-1] - RUN_END) > 1e-12:
        raise DataError(f"{path}: the run ends at {times[-1] * 1e9:g} ns, expected {RUN_END * 1e9:g} ns")
    found = [settling(times, wave[name], name, path) for name in OUTPUTS]
    settled = max(t for t, _ in found)
    lower_bound = any(bound for _, bound in found)
    if settled <= PULSE_FALL:
        raise DataError(f"{path}: both outputs are back in their bands before the falling edge, "
                        "so this is not a pulse run")
    return (settled - PULSE_FALL) * 1e9, lower_bound


def fault_line(log):
    """The first line of a log that reports a failure, with the words that src/spice.rs looks for."""
    for line in log.splitlines():
        lower = line.strip().lower()
        if (lower.startswith(("error", "fatal", "doanalyses:"))
                or any(words in lower for words in ("simulation(s) aborted", "could not find", "unable to find",
                                                    "no such file", "transient op started"))):
            return line.strip()
    return None


def printed(log, name, path="log"):
    """The one value that the log prints as 'name = number'."""
    found = []
    for number, line in enumerate(log.splitlines(), start=1):
        head, equals, value = line.strip().partition("=")
        if head.strip() != name:
            continue
        try:
            x = float(value) if equals else math.nan
        except ValueError:
            x = math.nan
        if not math.isfinite(x):
            raise DataError(f"{path}:{number}: '{line.strip()}' does not hold one finite number")
        found.append((x, number))
    if not found:
        raise DataError(f"{path}: {name} is not printed, so the run did not finish")
    if len(found) > 1:
        raise DataError(f"{path}:{found[1][1]}: {name} printed a second time (first on line {found[0][1]})")
    return found[0][0]


# Running

def kit_root():
    """The folder that holds the kit, from $PDK_ROOT, as the project's tools take it."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DataError("PDK_ROOT is not set, so the kit's models and .spiceinit cannot be found")
    if not (Path(root) / "ihp-sg13g2" / "libs.tech").is_dir():
        raise DataError(f"PDK_ROOT={root} holds no ihp-sg13g2")
    return Path(root)


def run_one(folder, deck):
    """Runs one deck in a clean folder of its own and returns its recovery and whether it is a lower bound."""
    spiceinit = kit_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / DECK).write_text(deck)
    shutil.copyfile(spiceinit, folder / ".spiceinit")

    environment = dict(os.environ, PDK_ROOT=str(kit_root()), PDK="ihp-sg13g2",
                       HOME=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment, capture_output=True)
    except OSError as error:
        raise DataError(f"cannot start ngspice: {error}") from None
    log_path = folder / LOG
    log_path.write_bytes(result.stdout + result.stderr)
    log = (result.stdout + result.stderr).decode(errors="replace")

    line = fault_line(log)
    if line is not None:
        raise DataError(f"{log_path}: ngspice failed, '{line}'")
    if result.returncode != 0:
        raise DataError(f"{log_path}: ngspice exited with {result.returncode}")

    wave_path = folder / WAVE
    if not wave_path.is_file():
        raise DataError(f"{wave_path}: missing")
    ours, lower_bound = recovery(read_wave(wave_path), wave_path)
    theirs = printed(log, "recovery_ns", log_path)
    if abs(ours - theirs) > LOG_TOLERANCE_NS:
        raise DataError(f"{wave_path}: recovery reads {ours:.3f} ns from the waveform against {theirs:.3f} ns "
                        f"printed in {LOG}")
    return ours, lower_bound


def sweep(runs, jobs):
    """Results of every run keyed as the runs are. The first failure cancels the runs not yet started."""
    results = {}
    errors = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, folder, deck): key for key, (folder, deck) in runs.items()}
        for future in concurrent.futures.as_completed(futures):
            if future.cancelled():
                continue
            try:
                results[futures[future]] = future.result()
            except DataError as error:
                if not errors:
                    for other in futures:
                        other.cancel()
                errors.append(str(error))
    if errors:
        raise DataError("\n".join(errors))
    return results


# Judging

def largest_within(points, limit=LIMIT_NS):
    """The largest pulse that recovers within limit and the next pulse of the sweep above it.

    points holds (pulse, recovery, lower_bound) in any order. Either value is None where
    the sweep has no such point.
    """
    points = sorted(points)
    inside = [k for k, (_, ns, bound) in enumerate(points) if not bound and ns <= limit]
    if not inside:
        return None, points[0][0] if points else None
    k = inside[-1]
    return points[k][0], points[k + 1][0] if k + 1 < len(points) else None


def describe(points, limit=LIMIT_NS):
    largest, above = largest_within(points, limit)
    if largest is None:
        return f"none of the sweep (already {above:g} uA takes longer than {limit:g} ns)"
    if above is None:
        text = f"all of the sweep (up to {largest:g} uA)"
    else:
        text = f"at least {largest:g} uA and below {above:g} uA"
    failing = [pulse for pulse, ns, bound in sorted(points) if pulse < largest and (bound or ns > limit)]
    if failing:
        text += f", though {', '.join(f'{pulse:g}' for pulse in failing)} uA take longer"
    return text


def bias_current(bench, path="bench"):
    """I_B in uA from the line that tilesizer writes into the head of a rendered bench."""
    found = re.search(r"\bI_B ([0-9.]+) uA\b", bench)
    if not found:
        raise DataError(f"{path}: no 'I_B ... uA' in the bench, so the caption cannot state I_B/2")
    return float(found.group(1))


# Drawing

def write_csv(path, results):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "circuit", "pulse_ua", "recovery_ns", "lower_bound"])
        for (corner, circuit, pulse), (ns, bound) in sorted(results.items()):
            writer.writerow([corner, circuit, f"{pulse:g}", f"{ns:.3f}", "yes" if bound else "no"])


def draw(results, out, label, bias_ua):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7,
                         "lines.linewidth": 1.0, "axes.grid": True, "grid.alpha": 0.3})
    stamp = f"{label}, {SCRIPT}, {datetime.date.today().isoformat()}"
    figure, axis = plt.subplots(figsize=(6.4, 4.4), layout="constrained")

    styles = {("tt", "design"): ("C0", "-"), ("ss_cold", "design"): ("C3", "-"),
              ("tt", "K = 0"): ("C0", "--"), ("ss_cold", "K = 0"): ("C3", "--")}
    for (corner, circuit), (colour, line) in styles.items():
        points = sorted((pulse, ns, bound) for (c, k, pulse), (ns, bound) in results.items()
                        if c == corner and k == circuit)
        axis.plot([p for p, _, _ in points], [ns for _, ns, _ in points], color=colour, linestyle=line,
                  marker="o", markersize=2.5, label=f"{corner}, {circuit}")
        bounds = [(p, ns) for p, ns, bound in points if bound]
        if bounds:
            axis.plot([p for p, _ in bounds], [ns for _, ns in bounds], linestyle="none", marker="^",
                      markersize=5, markerfacecolor="none", color=colour)
    if any(bound for _, bound in results.values()):
        axis.plot([], [], linestyle="none", marker="^", markerfacecolor="none", color="0.3",
                  label="still outside at the end (lower bound)")

    axis.axhline(LIMIT_NS, color="k", linestyle=":", label=f"limit, {LIMIT_NS:g} ns")
    axis.axvline(SPEC_PULSE_UA, color="0.4", linestyle="-.", label=f"specified pulse, {SPEC_PULSE_UA:g} uA")
    # Log on both axes, since the design settles in tens of ns and K = 0 runs to the end of the bench
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlim(SWEEP_UA[0] * 0.95, SWEEP_UA[1] * 1.05)
    axis.set_ylim(min([4.0] + [0.8 * ns for ns, _ in results.values()]), 700)
    axis.set_xticks([100, 200, 300, 500, 1000, 2000], ["100", "200", "300", "500", "1000", "2000"])
    axis.set_yticks([5, 10, 20, 40, 100, 200, 400], ["5", "10", "20", "40", "100", "200", "400"])
    axis.minorticks_off()
    axis.set_xlabel("pulse height (uA)")
    axis.set_ylabel("recovery after the falling edge (ns)")
    axis.set_title("tia: recovery into 10% of the quiescent outputs after a 50 ns photocurrent pulse\n"
                   f"I_B/2 = {bias_ua / 2:g} uA, the traditional limit without dynamic biasing, "
                   "lies below the sweep")
    axis.legend(loc="upper center", bbox_to_anchor=(0.5, -0.13), ncols=4)

    metadata = {"Software": f"{SCRIPT}, matplotlib {matplotlib.__version__}", "Comment": f"Generated by {SCRIPT} from {label}. Do not edit."}
    out.parent.mkdir(parents=True, exist_ok=True)
    datasheet.write_png(figure, stamp, metadata, out)


def main():
    parser = argparse.ArgumentParser(description="Draw the recovery of tia against the pulse height.")
    parser.add_argument("--bench", default="build/tia/benches/tran.sp", help="rendered tran bench")
    parser.add_argument("--netlist", default="build/tia.spice", help="netlist of tia, schematic or extracted")
    parser.add_argument("--label", required=True, help="names the netlist and the run that made it, on the figure")
    parser.add_argument("--out", default="doc/img/recovery_pulse.png", help="PNG file, with a CSV beside it")
    parser.add_argument("--work", default="build/datasheet/recovery", help="root of the run folders")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    start = time.monotonic()
    bench_path, netlist_path = Path(arguments.bench), Path(arguments.netlist)
    work, out = Path(arguments.work), Path(arguments.out)
    try:
        kit_root()
        for path in (bench_path, netlist_path):
            if not path.is_file():
                raise DataError(f"{path}: missing")
        bench = bench_path.read_text()
        netlist = netlist_path.read_text()
        bias_ua = bias_current(bench, bench_path)
        set_pulse(bench, SPEC_PULSE_UA, bench_path)

        # Both circuits run on copies of the text read here, so a build that rewrites the
        # netlist during the sweep cannot mix two versions in one figure
        work.mkdir(parents=True, exist_ok=True)
        design_path = work / f"{netlist_path.stem}_design.spice"
        k0_path = work / f"{netlist_path.stem}_k0.spice"
        k0_text = without_dynamic_bias(netlist, netlist_path)
        design_path.write_text(netlist)
        k0_path.write_text(k0_text)
        netlists = {"design": design_path.resolve(), "K = 0": k0_path.resolve()}

        runs = {}
        for circuit in CIRCUITS:
            for corner in CORNERS:
                for pulse in sweep_pulses():
                    folder = work / CIRCUIT_FOLDERS[circuit] / corner / f"ipulse_{pulse_text(pulse)}"
                    deck = deck_at(set_pulse(bench, pulse, bench_path), netlists[circuit], corner, bench_path)
                    runs[corner, circuit, pulse] = (folder, deck)
        results = sweep(runs, arguments.jobs)
    except (DataError, OSError) as error:
        print(f"recovery_sweep.py: {error}", file=sys.stderr)
        return 1

    print(f"largest pulse that recovers within {LIMIT_NS:g} ns:")
    for corner in CORNERS:
        for circuit in CIRCUITS:
            points = [(pulse, ns, bound) for (c, k, pulse), (ns, bound) in results.items()
                      if c == corner and k == circuit]
            ns, bound = results[corner, circuit, SPEC_PULSE_UA]
            at_spec = f"{'over ' if bound else ''}{ns:.1f} ns"
            print(f"  {corner}, {circuit}: {describe(points)}; {at_spec} at {SPEC_PULSE_UA:g} uA")

    csv_path = out.with_suffix(".csv")
    out.parent.mkdir(parents=True, exist_ok=True)
    write_csv(csv_path, results)
    draw(results, out, arguments.label, bias_ua)
    print(f"wrote {out} and {csv_path}, {len(runs)} runs in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
