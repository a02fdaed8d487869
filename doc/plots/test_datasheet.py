"""Refusals of datasheet.py on a small made-up run folder."""

import importlib.util
import json
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).with_name("datasheet.py")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "sf_hot", "fs_cold")
RAMPS = ("1e-06", "1e-05", "0.0001", "0.001")
HAS_MATPLOTLIB = importlib.util.find_spec("matplotlib") is not None


def write_table(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(header)] + [" ".join(f"{x:.10e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def make_run(root):
    """A run whose waveforms agree with its values.csv, small enough to write in a test."""
    spec = root / "spec"
    values = ["row,where,value,unit,netlist"]

    for corner in ("tt", "ss_cold"):
        for ramp in RAMPS:
            tramp = float(ramp)
            stop = tramp + 21e-6
            times = [stop * k / 400 for k in range(401)]
            rows = [(t, 3.3 * min(t / tramp, 1), min(t / tramp, 1)) for t in times]
            write_table(spec / "startup" / f"{corner}_tramp_{ramp}" / "startup_wave",
                        ("time", "v(vdd)", "iref_norm"), rows)
            values.append(f"startup,{corner} tramp={ramp},1.0,,schematic")
        rows = [(20e-6 * k / 200, 3.3, 1 - 0.5 ** k) for k in range(201)]
        write_table(spec / "startup_zero" / corner / "startup_zero_wave", ("time", "v(vdd)", "iref_norm"), rows)
        values.append(f"startup_zero_state,{corner},1.0,,schematic")

    for corner in CORNERS:
        rows = [(1e6 + 24e6 * k / 20, 2e-12, 2e-8) for k in range(21)]
        write_table(spec / "noise" / corner / "noise_density", ("frequency", "inoise_spectrum", "onoise_spectrum"), rows)
        values.append(f"noise,{corner},2.0,pA/rtHz,schematic")

    rows = []
    for k in range(501):
        t = k * 1e-9
        low = 0.1 if 50 <= k <= 110 else 0.1 + 0.065 * (k - 110) if 110 < k < 120 else 0.75
        rows.append((t, low, 1.5 - low))
    write_table(spec / "tran" / "tt" / "tran_outputs", ("time", "v(outp)", "v(outn)"), rows)
    values.append(f"recovery,tt,{110 + 10 * 0.575 / 0.65 - 100.5:.6f},ns,schematic")

    (spec / "values.csv").write_text("\n".join(values) + "\n")
    report = {"version": "0.0test", "inputs": {"netlist/tia.spice": "ab" * 32}}
    (root / "report.json").write_text(json.dumps(report))


class Refusals(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        self.run_folder = self.root / "run"
        self.out = self.root / "img"
        make_run(self.run_folder)

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self):
        return subprocess.run([sys.executable, str(SCRIPT), str(self.run_folder), "--out", str(self.out)],
                              capture_output=True, text=True)

    def assert_refused(self, *words):
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0, result.stdout)
        for word in words:
            self.assertIn(word, result.stderr)
        self.assertFalse(list(self.out.glob("*.png")), "a figure was written after a refusal")

    def spec(self, *parts):
        return self.run_folder.joinpath("spec", *parts)

    def edit_line(self, path, index, change):
        """Replaces line index of the file at path with change(line)."""
        lines = path.read_text().splitlines()
        lines[index] = change(lines[index])
        path.write_text("\n".join(lines) + "\n")

    @unittest.skipUnless(HAS_MATPLOTLIB, "needs matplotlib, run with build/plotenv/bin/python")
    def test_whole_run_draws_every_figure(self):
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        from PIL import Image
        for name in ("startup.png", "noise.png", "recovery.png"):
            with Image.open(self.out / name) as image:
                self.assertIn("datasheet.py", image.text["Software"])
                self.assertIn("abababababab", image.text["Comment"])

    def test_missing_file(self):
        path = self.spec("noise", "ss_hot", "noise_density")
        path.unlink()
        self.assert_refused(str(path), "missing")

    def test_missing_run_folder(self):
        path = self.spec("startup", "ss_cold_tramp_0.001", "startup_wave")
        path.unlink()
        path.parent.rmdir()
        self.assert_refused(str(path), "missing")

    def test_wrong_header(self):
        path = self.spec("startup", "tt_tramp_1e-05", "startup_wave")
        self.edit_line(path, 0, lambda line: "time v(vdd) iref")
        self.assert_refused(f"{path}:1:", "header")

    def test_garbled_line(self):
        path = self.spec("tran", "tt", "tran_outputs")
        self.edit_line(path, 7, lambda line: "6.0e-09 7.5e-01 7.5e-0l")
        self.assert_refused(f"{path}:8:", "not a number")

    def test_short_line(self):
        path = self.spec("startup_zero", "tt", "startup_zero_wave")
        self.edit_line(path, 3, lambda line: line.rsplit(" ", 1)[0])
        self.assert_refused(f"{path}:4:", "2 fields")

    def test_truncated_wave(self):
        path = self.spec("startup", "ss_cold_tramp_1e-06", "startup_wave")
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:100]) + "\n")
        self.assert_refused(str(path), "outside the data")

    def test_absent_judged_run(self):
        path = self.spec("values.csv")
        lines = [line for line in path.read_text().splitlines() if not line.startswith("startup_zero_state,ss_cold,")]
        path.write_text("\n".join(lines) + "\n")
        self.assert_refused(str(path), "startup_zero_state at ss_cold")

    def test_values_header(self):
        path = self.spec("values.csv")
        path.write_text(path.read_text().replace("row,where,value,unit,netlist", "row,where,value,unit", 1))
        self.assert_refused(f"{path}:1:", "header")

    def test_report_without_netlist_hash(self):
        path = self.run_folder / "report.json"
        path.write_text(json.dumps({"version": "0.0test", "inputs": {}}))
        self.assert_refused(str(path), "netlist/tia.spice")

    def test_waveform_of_another_run(self):
        path = self.spec("values.csv")
        lines = [line if not line.startswith("recovery,tt,") else "recovery,tt,14.9,ns,schematic"
                 for line in path.read_text().splitlines()]
        path.write_text("\n".join(lines) + "\n")
        self.assert_refused(str(self.spec("tran", "tt", "tran_outputs")), "different runs")


if __name__ == "__main__":
    unittest.main()
