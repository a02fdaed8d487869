"""Pure functions of recovery_sweep.py on made-up waveforms and netlists."""

import importlib.util
import os
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).with_name("recovery_sweep.py")
spec = importlib.util.spec_from_file_location("recovery_sweep", SCRIPT)
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

QUIESCENT = 0.75
BAND = 0.1 * QUIESCENT


def pulse_wave(out_p, out_n):
    """A wave on a 1 ns grid from 0 to 500 ns, each output given as a function of the time in ns."""
    times = [k * 1e-9 for k in range(501)]
    return {"time": times,
            "v(outp)": [out_p(k) for k in range(501)],
            "v(outn)": [out_n(k) for k in range(501)]}


def settles_at(end_ns, swing):
    """An output that swings during the pulse and ramps back linearly to its quiescent value by end_ns."""
    def output(t):
        if 50 < t <= 101:
            return QUIESCENT + swing
        if 101 < t < end_ns:
            return QUIESCENT + swing * (end_ns - t) / (end_ns - 101)
        return QUIESCENT
    return output


def crossing(end_ns, swing):
    """Where settles_at(end_ns, swing) comes back into the band, in ns."""
    return end_ns - (end_ns - 101) * BAND / abs(swing)


def read_text(text):
    """read_wave on `text` saved as a tran_outputs file of a scratch folder."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "tran_outputs"
        path.write_text(text)
        return sweep.read_wave(path)


def as_text(wave):
    lines = ["time v(outp) v(outn)"]
    lines += [f"{t:.8e} {p:.8e} {n:.8e}" for t, p, n in zip(wave["time"], wave["v(outp)"], wave["v(outn)"])]
    return "\n".join(lines) + "\n"


class Recovery(unittest.TestCase):
    def test_crossing_between_samples(self):
        wave = pulse_wave(settles_at(120, 0.5), settles_at(120, -0.5))
        ns, bound = sweep.recovery(wave)
        self.assertFalse(bound)
        self.assertAlmostEqual(ns, crossing(120, 0.5) - 100.5, places=9)
        self.assertNotAlmostEqual(ns % 1, 0.5, places=3)

    def test_later_output_counts_in_both_orders(self):
        early, late = settles_at(115, 0.5), settles_at(160, -0.4)
        expected = crossing(160, -0.4) - 100.5
        for wave in (pulse_wave(early, late), pulse_wave(late, early)):
            ns, bound = sweep.recovery(wave)
            self.assertFalse(bound)
            self.assertAlmostEqual(ns, expected, places=9)

    def test_still_outside_at_the_end_is_a_lower_bound(self):
        ns, bound = sweep.recovery(pulse_wave(settles_at(120, 0.5), settles_at(600, 0.5)))
        self.assertTrue(bound)
        self.assertAlmostEqual(ns, 399.5, places=9)

    def test_no_pulse_is_an_error(self):
        with self.assertRaisesRegex(sweep.DataError, "v\\(outn\\) never leaves its band"):
            sweep.recovery(pulse_wave(settles_at(120, 0.5), settles_at(120, 0.0)))

    def test_short_run_is_an_error(self):
        wave = pulse_wave(settles_at(120, 0.5), settles_at(120, -0.5))
        wave = {name: column[:300] for name, column in wave.items()}
        with self.assertRaisesRegex(sweep.DataError, "ends at 299 ns"):
            sweep.recovery(wave)

    def test_reads_its_own_text(self):
        wave = pulse_wave(settles_at(120, 0.5), settles_at(130, -0.5))
        ns, _ = sweep.recovery(read_text(as_text(wave)))
        self.assertAlmostEqual(ns, crossing(130, -0.5) - 100.5, places=6)

    def test_garbled_input_is_an_error(self):
        lines = as_text(pulse_wave(settles_at(120, 0.5), settles_at(120, -0.5))).splitlines()
        cases = [
            (7, "6.0e-09 7.5e-01 7.5e-0l", "tran_outputs:8: not a number"),
            (7, "6.0e-09 7.5e-01", "tran_outputs:8: 2 fields"),
            (7, "4.0e-09 7.5e-01 7.5e-01", "tran_outputs: the time column goes backwards"),
            (7, "7.0e-09 7.5e-01 7.5e-01", "tran_outputs:9: time 7e-09 does not rise"),
            (7, "6.0e-09 nan 7.5e-01", "tran_outputs:8: value that is not finite"),
            (0, "time v(outp)", "tran_outputs:1: header"),
        ]
        for index, line, says in cases:
            garbled = list(lines)
            garbled[index] = line
            with self.subTest(says=says), self.assertRaisesRegex(sweep.DataError, says):
                read_text("\n".join(garbled))
        with self.assertRaisesRegex(sweep.DataError, "empty"):
            read_text("")

    def test_log_fault_and_printed_value(self):
        self.assertIsNone(sweep.fault_line("Note: Starting dynamic gmin stepping\nrecovery_ns = 1.3e+01\n"))
        self.assertEqual(sweep.fault_line("x\n  Error: no such vector outside_p\n"), "Error: no such vector outside_p")
        self.assertEqual(sweep.printed("trim_code = 2\nrecovery_ns = 1.396140e+01\n", "recovery_ns"), 13.9614)
        with self.assertRaisesRegex(sweep.DataError, "not printed"):
            sweep.printed("trim_code = 2\n", "recovery_ns")
        with self.assertRaisesRegex(sweep.DataError, "log:2: recovery_ns printed a second time"):
            sweep.printed("recovery_ns = 1\nrecovery_ns = 2\n", "recovery_ns")


NETLIST = """\
* tia
.subckt tia_fb outp outn
XM10a a b c d sg13_hv_pmos w=1u l=1u
.ends tia_fb

.subckt tia_core vdd vss outp outn
XM7a outp xa vss vss sg13_hv_nmos w=72.6u l=0.6u ng=20 m=1
XM10a m10a g8b vdd vdd sg13_hv_pmos w=80.36u l=0.4u ng=14 m=1
xm12A outp vcp m10a vdd sg13_hv_pmos
+ w=7.24u l=0.4u ng=1 m=1
XM10b m10b g8a vdd vdd sg13_hv_pmos w=80.36u l=0.4u ng=14 m=1
XM12b outn vcp m10b vdd sg13_hv_pmos w=7.24u l=0.4u ng=1 m=1
XM10bb m10b g8a vdd vdd sg13_hv_pmos w=1u l=1u
.ends tia_core
"""


class DynamicBias(unittest.TestCase):
    def test_removes_exactly_the_four_lines(self):
        edited = sweep.without_dynamic_bias(NETLIST)
        removed = [line for line in NETLIST.splitlines() if line not in edited.splitlines()]
        self.assertEqual([line.split()[0] for line in removed], ["XM10a", "xm12A", "+", "XM10b", "XM12b"])
        self.assertIn("XM10a a b c d", edited)
        self.assertIn("XM10bb", edited)
        self.assertIn("XM7a", edited)

    def test_none_found_is_an_error(self):
        extracted = "* tia, extracted\n.subckt tia vdd vss\nX0 a b c d sg13_hv_nmos w=1u l=1u\n.ends tia\n"
        with self.assertRaisesRegex(sweep.DataError, "no instance line of XM10a, XM10b, XM12a, XM12b"):
            sweep.without_dynamic_bias(extracted)

    def test_some_missing_is_an_error(self):
        partial = NETLIST.replace("XM12b outn", "XM13b outn")
        with self.assertRaisesRegex(sweep.DataError, "no instance line of XM12b"):
            sweep.without_dynamic_bias(partial)


BENCH = "* tran: title\n.param cpd=5e-12\n.param ipulse=300u\nipd inp inn dc 0 pulse(0 {ipulse} 50n)\n.end\n"


class Decks(unittest.TestCase):
    def test_pulse_is_replaced(self):
        deck = sweep.set_pulse(BENCH, 117.078)
        self.assertIn("\n.param ipulse=117.078u\n", deck)
        self.assertNotIn("300u", deck)

    def test_pulse_absent_or_twice_is_an_error(self):
        with self.assertRaisesRegex(sweep.DataError, "set 0 times"):
            sweep.set_pulse(BENCH.replace(".param ipulse=300u\n", ""), 100)
        with self.assertRaisesRegex(sweep.DataError, "set 2 times \\(line 3, line 4\\)"):
            sweep.set_pulse(BENCH.replace(".param ipulse=300u\n", ".param ipulse=300u\n.param ipulse=300u\n"), 100)
        with self.assertRaisesRegex(sweep.DataError, "bench:3: reads '.param ipulse=200u'"):
            sweep.set_pulse(BENCH.replace("300u", "200u"), 100)

    def test_corner_lines(self):
        lines = sweep.deck_at(BENCH, Path("/x/tia.spice"), "ss_cold").splitlines()
        self.assertEqual(lines[:8], ["* tran: title at ss_cold", ".lib cornerMOShv.lib mos_ss",
                                     ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs", ".temp -40",
                                     ".param vdd=3", ".include /x/tia.spice", ".param cpd=5e-12"])

    def test_sweep_holds_the_specified_pulse(self):
        pulses = sweep.sweep_pulses()
        self.assertEqual(len(pulses), 21)
        self.assertEqual((pulses[0], pulses[-1]), (100.0, 2000.0))
        self.assertIn(300.0, pulses)


class Largest(unittest.TestCase):
    def test_just_inside_and_just_past_the_limit(self):
        points = [(100, 20.0, False), (200, 39.99, False), (300, 40.01, False), (400, 80.0, False)]
        self.assertEqual(sweep.largest_within(points), (200, 300))
        self.assertIn("at least 200 uA and below 300 uA", sweep.describe(points))

    def test_lower_bound_never_counts(self):
        points = [(100, 20.0, False), (200, 30.0, True)]
        self.assertEqual(sweep.largest_within(points), (100, 200))

    def test_none_and_all_of_the_sweep(self):
        self.assertEqual(sweep.largest_within([(100, 40.01, False), (200, 50.0, False)]), (None, 100))
        self.assertEqual(sweep.largest_within([(200, 40.0, False), (100, 10.0, False)]), (200, None))
        self.assertTrue(sweep.describe([(100, 41.0, False)]).startswith("none of the sweep"))
        self.assertTrue(sweep.describe([(100, 39.0, False)]).startswith("all of the sweep"))


class Kit(unittest.TestCase):
    def test_kit_root_comes_from_pdk_root_alone(self):
        saved = os.environ.get("PDK_ROOT")
        try:
            os.environ.pop("PDK_ROOT", None)
            with self.assertRaisesRegex(sweep.DataError, "PDK_ROOT is not set"):
                sweep.kit_root()
            with tempfile.TemporaryDirectory() as folder:
                os.environ["PDK_ROOT"] = folder
                with self.assertRaisesRegex(sweep.DataError, "holds no ihp-sg13g2"):
                    sweep.kit_root()
                (Path(folder) / "ihp-sg13g2" / "libs.tech").mkdir(parents=True)
                self.assertEqual(sweep.kit_root(), Path(folder))
        finally:
            if saved is None:
                os.environ.pop("PDK_ROOT", None)
            else:
                os.environ["PDK_ROOT"] = saved



if __name__ == "__main__":
    unittest.main()
