import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
SCRIPT = os.path.join(ROOT, "benches", "study", "mismatch.py")

# the figures are printed only under the .spiceinit that signoff ran the sample with
DECK = """sample stand-in
.include cells.spice
.control
if $?signoff_init
  echo "vcr = {vcr}"
  echo "pce_pct = {pce}"
end
quit 0
.endc
.end
"""


class MismatchStudy(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.spec = os.path.join(self.scratch.name, "spec")
        os.makedirs(self.spec)
        self.init = os.path.join(self.scratch.name, "spice", ".spiceinit")
        os.makedirs(os.path.dirname(self.init))
        with open(self.init, "w") as handle:
            handle.write("set signoff_init\n")

    def tearDown(self):
        self.scratch.cleanup()

    def write(self, rows, sample=2, vcr="4.2", pce="40"):
        with open(os.path.join(self.spec, "values.csv"), "w") as handle:
            handle.write("row,where,value,unit,netlist\n" + "".join(row + "\n" for row in rows))
        folder = os.path.join(self.spec, "steady", f"tt_sample_{sample}")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(DECK.format(vcr=vcr, pce=pce))
        with open(os.path.join(folder, "cells.spice"), "w") as handle:
            handle.write("* no cells\n")

    def run_script(self, sample=2, work=None):
        if work is None:
            work = os.path.join(tempfile.mkdtemp(dir=self.scratch.name), "work")
        out = subprocess.run([sys.executable, SCRIPT, self.spec, "--sample", str(sample), "--work", work],
                             capture_output=True, text=True, cwd=ROOT)
        return out.returncode, out.stdout, out.stderr

    @staticmethod
    def rows(vcr, pce, nominal=("4.25", "41")):
        lines = [f"vcr,tt,{nominal[0]},V/V,layout", f"pce,tt,{nominal[1]},%,layout", "vcr,ss_cold,3.1,V/V,layout"]
        lines += [f"vcr_mismatch,tt sample {k},{v},V/V,layout" for k, v in enumerate(vcr, start=1)]
        lines += [f"pce_mismatch,tt sample {k},{v},%,layout" for k, v in enumerate(pce, start=1)]
        return lines

    def test_spread_in_either_order(self):
        # by hand: 4.1, 4.2 and 4.3 have the mean 4.2 and the sample sigma 0.1
        for vcr in (("4.1", "4.2", "4.3"), ("4.3", "4.2", "4.1")):
            with self.subTest(vcr=vcr):
                self.write(self.rows(vcr, ("39", "40", "41")), sample=2)
                code, out, err = self.run_script()
                self.assertEqual(code, 0, err)
                self.assertIn("vcr: nominal 4.25, 3 samples from 4.1 to 4.3, mean 4.2, sigma 0.1", out)
                self.assertIn("pce: nominal 41, 3 samples from 39 to 41, mean 40, sigma 1", out)
                self.assertIn("sample 2 vcr: 4.2 in the run, 4.2 alone, the same", out)

    def test_sample_alone_differs(self):
        self.write(self.rows(("4.1", "4.21", "4.3"), ("39", "40", "41")), sample=2)
        code, out, err = self.run_script()
        self.assertNotEqual(code, 0)
        self.assertIn("sample 2 vcr: 4.21 in the run, 4.2 alone, different", out)

    def test_missing_and_garbled_inputs_fail(self):
        good = self.rows(("4.1", "4.2", "4.3"), ("39", "40", "41"))
        cases = {
            "no values": None,
            "garbled value": [good[0], "vcr_mismatch,tt sample 1,4.1x,V/V,layout"] + good[4:],
            "short line": good + ["vcr_mismatch,tt sample 4"],
            "no nominal": good[2:],
            "one sample": self.rows(("4.1",), ("39",)),
            "samples apart": self.rows(("4.1", "4.2", "4.3"), ("39", "40")),
        }
        for name, rows in cases.items():
            with self.subTest(case=name):
                if rows is None:
                    self.write([])
                    os.remove(os.path.join(self.spec, "values.csv"))
                else:
                    self.write(rows)
                code, out, err = self.run_script()
                self.assertNotEqual(code, 0, out)
                self.assertIn("mismatch: ", err)

    def test_earlier_work_kept(self):
        self.write(self.rows(("4.1", "4.2", "4.3"), ("39", "40", "41")), sample=2)
        work = os.path.join(self.scratch.name, "earlier")
        os.makedirs(work)
        with open(os.path.join(work, "run.log"), "w") as handle:
            handle.write("kept\n")
        code, out, err = self.run_script(work=work)
        self.assertNotEqual(code, 0)
        self.assertIn("earlier: already there", err)
        self.assertEqual(os.listdir(work), ["run.log"])
        with open(os.path.join(work, "run.log")) as handle:
            self.assertEqual(handle.read(), "kept\n")

    def test_without_spiceinit_fails(self):
        self.write(self.rows(("4.1", "4.2", "4.3"), ("39", "40", "41")), sample=2)
        os.remove(self.init)
        code, out, err = self.run_script()
        self.assertNotEqual(code, 0)
        self.assertIn("spice/.spiceinit: not found", err)

    def test_sample_without_folder_fails(self):
        self.write(self.rows(("4.1", "4.2", "4.3"), ("39", "40", "41")), sample=2)
        code, out, err = self.run_script(sample=3)
        self.assertNotEqual(code, 0)
        self.assertIn("tt_sample_3: no run.sp", err)


if __name__ == "__main__":
    unittest.main()
