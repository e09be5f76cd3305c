import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
SCRIPT = os.path.join(ROOT, "benches", "study", "second_method.py")

PERIOD = 80e-9
STEPS = 400
NAMES = ["time", "v(out)", "v(inp)", "i(vmp)", "v(inn)", "i(vmn)", "v(x.a)", "v(n1)", "v(n2)"]


def waveforms(periods=25, dips=(0.0, 0.0)):
    t = np.linspace(0, periods * PERIOD, periods * STEPS + 1)
    w = 2 * np.pi / PERIOD
    node = 1.0 + 0.6 * np.sin(w * t)
    # one deeper trough in each of two chosen periods of the window
    for period, depth in zip((periods - 15, periods - 5), dips):
        trough = (period + 0.75) * PERIOD
        node -= depth * np.exp(-(((t - trough) / (PERIOD / 20)) ** 2))
    return [
        t,
        2.0 + 0.01 * np.sin(w * t),
        0.5 * np.sin(w * t),
        1e-4 * np.sin(w * t),
        -0.5 * np.sin(w * t),
        -2e-4 * np.sin(w * t),
        node,
        np.full_like(t, 0.45),
        np.full_like(t, 1.5),
    ]


def raw(path, columns, binary=True, names=NAMES, truncate=False):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    table = np.column_stack(columns)
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header + ["Binary:"]) + "\n").encode())
            data = table.astype("<f8").tobytes()
            handle.write(data[: len(data) // 2] if truncate else data)
        else:
            handle.write(("\n".join(header + ["Values:"]) + "\n").encode())
            for k, row in enumerate(table):
                handle.write((f" {k}\t" + "\n\t".join(f"{v:.12e}" for v in row) + "\n").encode())


class SecondMethod(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.scratch.cleanup()

    def run_with(self, name, *options):
        path = os.path.join(self.scratch.name, name)
        out = subprocess.run([sys.executable, SCRIPT, path, *options], capture_output=True, text=True, cwd=ROOT)
        figures = {}
        for line in out.stdout.splitlines():
            key, _, value = line.partition(" = ")
            figures[key] = float(value)
        return out.returncode, figures, out.stderr

    def run_script(self, name, *extra):
        return self.run_with(name, "--stage", "v(x.a)", "v(n1)", "v(n2)", *extra)

    def test_hand_values(self):
        for binary in (True, False):
            raw(os.path.join(self.scratch.name, "a.raw"), waveforms(), binary=binary)
            code, f, err = self.run_script("a.raw")
            self.assertEqual(code, 0, err)
            # by hand: VCR 2.0 / 0.5; each pin v i / 2; load (4 + 0.01^2 / 2) / 50k
            self.assertAlmostEqual(f["vcr"], 4.0, places=5)
            self.assertAlmostEqual(f["p_inp_uw"], 25.0, places=3)
            self.assertAlmostEqual(f["p_inn_uw"], 50.0, places=3)
            self.assertAlmostEqual(f["p_in_uw"], 75.0, places=3)
            self.assertAlmostEqual(f["p_load_uw"], 1e6 * (4 + 0.5e-4) / 50e3, places=3)
            self.assertAlmostEqual(f["pce_pct"], 100 * 80.001 / 75.0, places=2)
            # node 1 +- 0.6 V against 0.45 and 1.5 V: 50 mV below, 100 mV above
            self.assertAlmostEqual(f["vdn_mv"], 50.0, places=1)
            self.assertAlmostEqual(f["vdp_mv"], 100.0, places=1)

    def test_deepest_trough_wins_in_either_order(self):
        for dips in ((0.02, 0.05), (0.05, 0.02)):
            raw(os.path.join(self.scratch.name, "d.raw"), waveforms(dips=dips))
            code, f, err = self.run_script("d.raw")
            self.assertEqual(code, 0, err)
            self.assertAlmostEqual(f["vdn_mv"], 100.0, delta=0.5, msg=str(dips))

    def test_window_of_whole_periods_only(self):
        # a window longer than the waveform is refused
        raw(os.path.join(self.scratch.name, "s.raw"), waveforms(periods=10))
        code, f, err = self.run_script("s.raw", "--periods", "11")
        self.assertEqual(code, 1)
        self.assertIn("the waveform covers", err)
        self.assertNotIn("vcr", f)

    def test_missing_garbled_and_short_files_fail(self):
        code, f, err = self.run_script("nothing.raw")
        self.assertEqual((code, f), (1, {}))
        self.assertIn("cannot read", err)

        with open(os.path.join(self.scratch.name, "g.raw"), "w") as handle:
            handle.write("Title: x\nsomething else\n")
        code, f, err = self.run_script("g.raw")
        self.assertEqual((code, f), (1, {}))
        self.assertIn("no raw header", err)

        raw(os.path.join(self.scratch.name, "t.raw"), waveforms(), truncate=True)
        code, f, err = self.run_script("t.raw")
        self.assertEqual((code, f), (1, {}))
        self.assertIn("expected", err)

        names = NAMES[:-1] + ["v(elsewhere)"]
        raw(os.path.join(self.scratch.name, "m.raw"), waveforms(), names=names)
        code, f, err = self.run_script("m.raw")
        self.assertEqual((code, f), (1, {}))
        self.assertIn("no vector v(n2)", err)


    def run_startup(self, name, final):
        return self.run_with(name, "--final", repr(final))

    def test_startup_crossing(self):
        # out = 2 (1 - e^(-t/tau)) with tau 2 us crosses 90 % of 2 V at tau ln 10 = 4.605 us,
        # and of a table value of 1.9 V at tau ln(1/(1 - 0.855)) = 3.862 us
        t = np.linspace(0, 200 * PERIOD, 200 * 200 + 1)
        out = 2.0 * (1 - np.exp(-t / 2e-6))
        raw(os.path.join(self.scratch.name, "s.raw"), [t, out], names=["time", "v(out)"])
        for final, rise in ((2.0, 4.6052), (1.9, 3.8624)):
            with self.subTest(final=final):
                code, f, err = self.run_startup("s.raw", final)
                self.assertEqual(code, 0, err)
                self.assertAlmostEqual(f["rise_us"], rise, delta=0.0005)
                self.assertAlmostEqual(f["tail_v"], 2.0 - 2.0 * 1.25 * np.exp(-180 * PERIOD / 2e-6)
                                       * (1 - np.exp(-0.8)), delta=1e-5)

    def test_startup_first_crossing_only(self):
        # a run that crosses, dips back and crosses again keeps its first crossing
        t = np.linspace(0, 100 * PERIOD, 100 * 200 + 1)
        out = np.interp(t, [0, 2e-6, 3e-6, 4e-6, 8e-6], [0, 1.0, 0.8, 1.0, 1.0])
        raw(os.path.join(self.scratch.name, "d.raw"), [t, out], names=["time", "v(out)"])
        code, f, err = self.run_startup("d.raw", 1.0)
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(f["rise_us"], 1.8, delta=1e-6)

    def test_startup_never_crossing_fails(self):
        t = np.linspace(0, 100 * PERIOD, 100 * 200 + 1)
        raw(os.path.join(self.scratch.name, "n.raw"), [t, 0.89 * (1 - np.exp(-t / 1e-6))], names=["time", "v(out)"])
        code, f, err = self.run_startup("n.raw", 1.0)
        self.assertNotEqual(code, 0)
        self.assertIn("never crosses 90 % of 1 V", err)
        self.assertEqual(f, {})
        code, f, err = self.run_startup("missing.raw", 1.0)
        self.assertNotEqual(code, 0)
        self.assertEqual(f, {})


if __name__ == "__main__":
    unittest.main()
