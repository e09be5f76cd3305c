import contextlib
import io
import os
import stat
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
sys.path.insert(0, os.path.join(ROOT, "benches", "study"))
import latch  # noqa: E402

PERIOD = latch.PERIOD

# a latched idle row: x2.a low, x2.b high
LEVELS = {"out": 2.9, "inp": 0.0, "inn": 0.0, "h1a": 0.56, "h1b": 1.04, "h2a": 1.87, "h2b": 2.32,
          "x1.nwa": 0.5, "x1.nwb": 1.03, "x2.a": 0.7, "x2.b": 2.2, "x2.nwa": 1.9, "x2.nwb": 2.3,
          "x2.dnw": 1.03, "x3.dnw": 2.2}


def spelled(net, extracted):
    if net in ("out", "inp", "inn"):
        return f"v({net})"
    return f"v(xdut.{net.replace('.', '_') if net in extracted else net})"


def write_raw(path, time, nets=None, drop=(), extracted=()):
    """An ascii raw file of the ladder's nets at their latched levels, with the given nets replaced."""
    nets = {**LEVELS, **(nets or {})}
    names = ["time"] + [spelled(net, extracted) for net in nets if net not in drop]
    columns = [np.asarray(time, dtype=float)]
    columns += [np.broadcast_to(np.asarray(value, dtype=float), columns[0].shape)
                for net, value in nets.items() if net not in drop]
    lines = ["Title: latch test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(np.column_stack(columns)):
        lines.append(f" {k}\t" + "\n\t".join(repr(float(value)) for value in row))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def eighths(periods):
    return np.arange(8 * periods + 1) * PERIOD / 8


def nanoseconds(last):
    # spelled as ngspice writes them, so that the last point is 6e-09 and not 6 * 1e-9
    return [float(f"{k}e-9") for k in range(last + 1)]


class ScratchFolder(unittest.TestCase):
    """A test case with a scratch folder of its own; it holds no tests."""

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name
        self.raw = os.path.join(self.folder, "run.raw")

    def tearDown(self):
        self.scratch.cleanup()

    def trace(self, time, **options):
        write_raw(self.raw, time, **options)
        return latch.Trace(self.raw)


class Reading(ScratchFolder):
    def test_a_missing_vector_is_refused_with_its_name(self):
        trace = self.trace(eighths(4), drop=("x2.nwb",))
        with self.assertRaisesRegex(latch.Refused, r"no vector v\(xdut\.x2\.nwb\)"):
            latch.windows(trace, 2)
        with self.assertRaises(SystemExit) as caught:
            latch.main(["windows", self.raw])
        self.assertIn("latch.py: ", str(caught.exception.code))
        self.assertIn("no vector v(xdut.x2.nwb)", str(caught.exception.code))

    def test_a_missing_or_garbled_raw_file_is_refused(self):
        write_raw(self.raw, eighths(4))
        with open(self.raw) as handle:
            good = handle.read()
        head, _, values = good.partition("Values:\n")
        cases = {
            "no file": (None, "cannot read"),
            "no data": (head, "no raw header"),
            "short data": (head + "Values:\n" + values[: len(values) // 2], "words of data"),
            "garbled value": (good.replace("\t2.9\n", "\t2.9x\n", 1), "not a number"),
            "garbled count": (good.replace("No. Points: 33", "No. Points: 3e"), "No. Points: not a whole number"),
            "no time": (good.replace("\ttime\ttime", "\tt\ttime"), "no time vector"),
        }
        for name, (text, message) in cases.items():
            with self.subTest(case=name):
                if text is None:
                    os.remove(self.raw)
                else:
                    with open(self.raw, "w") as handle:
                        handle.write(text)
                with self.assertRaisesRegex(latch.Refused, message):
                    latch.Trace(self.raw)
                with self.assertRaises(SystemExit) as caught:
                    latch.main(["period", self.raw])
                self.assertIn("latch.py: ", str(caught.exception.code))


class Windows(ScratchFolder):
    def test_stress_is_the_larger_term_at_its_largest_in_the_window(self):
        time = eighths(4)
        ramp = time / PERIOD
        # a spike in the first window (point 5) in one order and in the second (point 21) in the other
        first = {"x2.a": 0.7, "x2.b": 2.2, "x2.nwa": 1.9, "x2.nwb": np.where(np.arange(33) == 5, 2.5, 2.3)}
        second = {"x2.a": 2.2, "x2.b": 0.7, "x2.nwb": 1.9, "x2.nwa": np.where(np.arange(33) == 21, 2.5, 2.3)}
        for name, nets, stress in (("nwb - a", first, ("1.800", "1.600")), ("nwa - b", second, ("1.600", "1.800"))):
            with self.subTest(larger=name):
                rows = latch.windows(self.trace(time, nets={"out": ramp, **nets}), 2)
                self.assertEqual(rows[0][-1], "stress")
                self.assertEqual([row[0] for row in rows[1:]], ["0-2", "2-4"])
                self.assertEqual([row[1] for row in rows[1:]], ["1.000", "3.000"])
                self.assertEqual(tuple(row[-1] for row in rows[1:]), stress)

    def test_a_run_shorter_than_a_period_is_refused(self):
        with self.assertRaisesRegex(latch.Refused, "shorter than one period"):
            latch.windows(self.trace(nanoseconds(20)), 1)


class Period(ScratchFolder):
    def test_the_last_period_by_default(self):
        ramp = eighths(4) / PERIOD
        rows = latch.period(self.trace(eighths(4), nets={"inp": ramp}), None)
        self.assertEqual(len(rows), 10)
        self.assertEqual(rows[1][:2], ["3+0/8", "3.000"])
        self.assertEqual(rows[5][:2], ["3+4/8", "3.500"])
        self.assertEqual(rows[9][:2], ["3+8/8", "4.000"])

    def test_a_chosen_period_and_its_drives(self):
        rows = latch.period(self.trace(eighths(4), nets={"inp": eighths(4) / PERIOD}), 1)
        self.assertEqual(rows[0][8:], ["mn1_gs", "mn2_gs", "mp1_sg", "mp2_sg", "stress"])
        # mn1: 2.2 - 0.56, mn2: 0.7 - 1.04, mp1: 1.87 - 2.2, mp2: 2.32 - 0.7, stress: 2.3 - 0.7
        self.assertEqual(rows[3][:2], ["1+2/8", "1.250"])
        self.assertEqual(rows[3][8:], ["1.640", "-0.340", "-0.330", "1.620", "1.600"])

    def test_a_period_outside_the_run_is_refused(self):
        trace = self.trace(eighths(4))
        for number in (4, -1):
            with self.subTest(period=number):
                with self.assertRaisesRegex(latch.Refused, f"period {number} outside 0 to 3"):
                    latch.period(trace, number)


class Wells(ScratchFolder):
    def test_the_worst_bias_and_its_time(self):
        points = np.arange(21)
        # the early case has a larger peak past the window, which must not count
        early = {"h1a": np.select([points == 3, points == 18], [1.28, 1.5], 0.56)}
        late = {"h1a": np.select([points == 2, points == 15], [1.1, 1.33], 0.56)}
        for name, nets, worst in (("early", early, ["250.0", "3.0"]), ("late", late, ["300.0", "15.0"])):
            with self.subTest(case=name):
                trace = self.trace(nanoseconds(20), nets=nets, extracted=("x2.dnw",))
                rows = latch.wells(trace, 16)
                self.assertEqual(rows[1], ["x2 p-well on h1a over x2.dnw"] + worst)
                self.assertEqual(rows[2], ["x2 p-well on h1b over x2.dnw", "10.0", "0.0"])

    def test_the_substrate_bias_is_the_well_below_zero(self):
        nets = {"x1.nwa": np.where(np.arange(21) == 7, -0.1, 0.5)}
        rows = latch.wells(self.trace(nanoseconds(20), nets=nets), 20)
        self.assertEqual(rows[5], ["substrate over x1.nwa", "100.0", "7.0"])

    def test_a_window_without_points_is_refused(self):
        trace = self.trace(nanoseconds(20))
        with self.assertRaisesRegex(latch.Refused, "no points in the first 0.5 ns"):
            latch.wells(trace, 0.5)
        with self.assertRaisesRegex(latch.Refused, "the run ends before 30.0 ns"):
            latch.wells(trace, 30.0)


class Start(ScratchFolder):
    def test_every_two_nanoseconds_to_the_end_of_the_run(self):
        ramp = np.arange(7) * 0.1
        rows = latch.start(self.trace(nanoseconds(6), nets={"h1b": ramp}), 6)
        self.assertEqual([row[0] for row in rows[1:]], ["0", "2", "4", "6"])
        # h1b - x2.dnw at 6 ns: 0.6 - 1.03
        self.assertEqual(rows[4][2:4], ["0.560", "0.600"])
        self.assertEqual(rows[4][-2:], ["-0.430", "-0.470"])

    def test_a_run_that_ends_before_the_asked_time_is_refused(self):
        with self.assertRaisesRegex(latch.Refused, "the run ends before 8 ns"):
            latch.start(self.trace(nanoseconds(6)), 8)


DECK = """ccdd_aux3 settle stand-in
.param period=80n
xdut inp inn out 0 ccdd_aux3
rl out 0 {rload}
.control
let row = 0
if temp = 27
  alterparam ic_out = 2.9
  let row = 1
end
reset
save v(out) v(xdut.x2.a)
let tper = period
let nper = 400
tran $&tmax $&tcap 0 $&tmax
write settle_aux3.raw
quit 0
.endc
.end
"""

FIXED = """.control
let row = 0
if temp = 27
  alterparam ic_out = 2.9
  let row = 1
end
reset
save v(out) v(xdut.x2.a)
let tper = period
let tmax = tper/200
let tstop = 600*tper
tran $&tmax $&tstop 0 $&tmax
write study.raw
quit 0
.endc
.end
"""


class StudyDeck(unittest.TestCase):
    def test_the_control_block_runs_a_fixed_length(self):
        text = latch.study_deck(DECK.splitlines(), "run.sp", 600, False)
        self.assertEqual(text, DECK.split(".control")[0] + FIXED)

    def test_unload_drops_the_load_line_only(self):
        # the second load of the heavy bench starts with rl too
        lines = DECK.splitlines()
        lines.insert(4, "rla outa 0 {rload}")
        text = latch.study_deck(lines, "run.sp", 600, True)
        kept = [line for line in latch.study_deck(lines, "run.sp", 600, False).splitlines()
                if line != "rl out 0 {rload}"]
        self.assertEqual(text.splitlines(), kept)

    def test_a_deck_without_let_tper_is_refused(self):
        lines = [line for line in DECK.splitlines() if not line.startswith("let tper")]
        with self.assertRaisesRegex(latch.Refused, "run.sp: no line 'let tper' in its control block"):
            latch.study_deck(lines, "run.sp", 600, False)

    def test_unload_needs_one_load_line(self):
        lines = DECK.splitlines()
        for count in (0, 2):
            with self.subTest(loads=count):
                edited = [line for line in lines if not line.startswith("rl out 0")]
                edited[3:3] = ["rl out 0 {rload}"] * count
                with self.assertRaisesRegex(latch.Refused, f"run.sp: {count} load lines 'rl out 0', one expected"):
                    latch.study_deck(edited, "run.sp", 600, True)

    def test_an_idle_deck_runs_without_unload(self):
        lines = [line for line in DECK.splitlines() if not line.startswith("rl out 0")]
        self.assertIn("write study.raw", latch.study_deck(lines, "run.sp", 600, False))


# a stand-in for ngspice that logs its arguments and writes the raw file when told to
NGSPICE = """#!/bin/sh
echo "$@" > arguments.txt
{write}
exit 0
"""


class Rerun(ScratchFolder):
    def setUp(self):
        super().setUp()
        with open(os.path.join(self.folder, "run.sp"), "w") as handle:
            handle.write(DECK)
        self.tools = os.path.join(self.folder, "tools")
        os.makedirs(self.tools)

    def run_with(self, write):
        script = os.path.join(self.tools, "ngspice")
        with open(script, "w") as handle:
            handle.write(NGSPICE.format(write="touch study.raw" if write else ""))
        os.chmod(script, os.stat(script).st_mode | stat.S_IXUSR)
        path = self.tools + os.pathsep + os.environ.get("PATH", "")
        out = io.StringIO()
        with mock.patch.dict(os.environ, {"PATH": path}), contextlib.redirect_stdout(out):
            latch.rerun(self.folder, 600, False)
        return out.getvalue()

    def test_the_study_deck_runs_in_the_folder(self):
        out = self.run_with(write=True)
        self.assertEqual(out.strip(), os.path.join(self.folder, "study.raw"))
        with open(os.path.join(self.folder, "arguments.txt")) as handle:
            self.assertEqual(handle.read().strip(), "-b study.sp")
        with open(os.path.join(self.folder, "study.sp")) as handle:
            self.assertEqual(handle.read(), latch.study_deck(DECK.splitlines(), "run.sp", 600, False))

    def test_the_raw_file_of_an_earlier_rerun_does_not_count(self):
        with open(os.path.join(self.folder, "study.raw"), "w") as handle:
            handle.write("earlier\n")
        with self.assertRaisesRegex(latch.Refused, "ngspice exited with 0; see study.log"):
            self.run_with(write=False)
        self.assertFalse(os.path.exists(os.path.join(self.folder, "study.raw")))

    def test_a_folder_without_a_deck_is_refused(self):
        os.remove(os.path.join(self.folder, "run.sp"))
        with self.assertRaisesRegex(latch.Refused, "run.sp: cannot read"):
            latch.rerun(self.folder, 600, False)


class Options(ScratchFolder):
    def test_every_and_periods_need_one_period(self):
        write_raw(self.raw, eighths(4))
        for argv, message in ((["windows", self.raw, "--every", "0"], "latch.py: --every: at least one period"),
                              (["rerun", self.folder, "--periods", "0"], "latch.py: --periods: at least one period")):
            with self.subTest(argv=argv[0]):
                with self.assertRaises(SystemExit) as caught:
                    latch.main(argv)
                self.assertEqual(caught.exception.code, message)
        self.assertFalse(os.path.exists(os.path.join(self.folder, "study.sp")))

    def test_a_table_is_printed(self):
        write_raw(self.raw, eighths(4))
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            latch.main(["windows", self.raw, "--every", "2"])
        self.assertEqual([line.split()[0] for line in out.getvalue().splitlines()], ["periods", "0-2", "2-4"])


if __name__ == "__main__":
    unittest.main()
