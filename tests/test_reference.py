import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
SCRIPT = os.path.join(ROOT, "checks", "netgen_compare.sh")
REFERENCE = os.path.join(ROOT, "reference", "conv_stage.spice")
SPLIT_REFERENCE = os.path.join(ROOT, "reference", "split_stage.spice")
CASES = os.path.join(ROOT, "tests", "cases", "reference")
# netlists written by make, or GENERATED_NETLISTS for a trial run
GENERATED = os.path.abspath(os.environ.get("GENERATED_NETLISTS",
                                            os.path.join(ROOT, "build", "netlists")))

FIRST = "conv_stage_first"
UPPER = "conv_stage_upper"
SPLIT_FIRST = "split_stage_first"
SPLIT_UPPER = "split_stage_upper"
LAST = "plain_stage_last"

# cell: the reference that holds it
REFERENCES = {
    FIRST: REFERENCE,
    UPPER: REFERENCE,
    SPLIT_FIRST: SPLIT_REFERENCE,
    SPLIT_UPPER: SPLIT_REFERENCE,
    LAST: SPLIT_REFERENCE,
}

# case: (cell it breaks, words the failure must give)
BAD = {
    "mn1_gate_drain_swapped": (FIRST, "Netlists do not match"),
    "first_nmos_body_on_vl": (FIRST, "Netlists do not match"),
    "pmos_narrow": (UPPER, "property errors"),
    "upper_vl_vh_exchanged": (UPPER, "failed pin matching"),
    "upper_ports_reordered": (UPPER, "ports differ"),
    "upper_gnd_pin_missing": (UPPER, "ports differ"),
    "pump_unit_missing": (UPPER, "property errors"),
    "split_aux_reading_a": (SPLIT_FIRST, "Netlists do not match"),
    "split_half_same_line": (SPLIT_FIRST, "Netlists do not match"),
    "split_mp1_well_on_vha": (SPLIT_UPPER, "Netlists do not match"),
    "split_half_unit_missing": (SPLIT_UPPER, "property errors"),
    "split_selector_source_swapped": (LAST, "Netlists do not match"),
}


def generated(cell):
    return os.path.join(GENERATED, cell + ".spice")


class NetgenCompare(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.env = dict(os.environ)

    def tearDown(self):
        self.scratch.cleanup()

    def compare(self, generated_path, reference_path, *cells, env=None):
        result = subprocess.run(["sh", SCRIPT, generated_path, reference_path, *cells],
                                cwd=self.scratch.name, env=env or self.env,
                                capture_output=True, text=True)
        return result.returncode, result.stdout + result.stderr

    def assertFails(self, code, output, cell, words):
        self.assertEqual(code, 1, output)
        lines = [line for line in output.splitlines()
                 if line.startswith(f"reference: {cell} fails: ")]
        self.assertEqual(len(lines), 1, output)
        self.assertIn(words, lines[0])

    def fake_netgen(self, body):
        folder = os.path.join(self.scratch.name, "bin")
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, "netgen")
        with open(path, "w") as handle:
            handle.write("#!/bin/sh\n" + body)
        os.chmod(path, 0o755)
        return dict(self.env, PATH=folder + os.pathsep + self.env.get("PATH", ""))

    # good reference
    def test_reference_matches(self):
        for cell, reference in REFERENCES.items():
            with self.subTest(cell=cell):
                code, output = self.compare(generated(cell), reference, cell)
                self.assertEqual(code, 0, output)
                self.assertEqual(output.strip(), f"reference: {cell} matches")
                report = os.path.join(self.scratch.name, "build", "reference", cell + ".out")
                self.assertTrue(os.path.getsize(report) > 0, report)

    def test_reference_header_spelling(self):
        headers = {
            UPPER: ("inp inn vl vh gnd", "inp inn\n+ vl vh gnd"),
            SPLIT_UPPER: ("inp inn vla vlb vha vhb gnd", "inp inn vla\n+ vlb vha\n+ vhb gnd"),
        }
        for cell, (ports, continued) in headers.items():
            with self.subTest(cell=cell):
                with open(REFERENCES[cell]) as handle:
                    text = handle.read()
                header = f".subckt {cell} {ports}\n"
                self.assertEqual(text.count(header), 1)
                text = text.replace(header, f".SUBCKT {cell} {continued}\n")
                variant = os.path.join(self.scratch.name, cell + "_continued.spice")
                with open(variant, "w") as handle:
                    handle.write(text)
                code, output = self.compare(generated(cell), variant, cell)
                self.assertEqual(code, 0, output)

    # bad references
    def test_every_case_is_listed(self):
        names = sorted(name[:-len(".spice")] for name in os.listdir(CASES)
                       if name.endswith(".spice"))
        self.assertEqual(names, sorted(BAD))

    def test_bad_references_fail(self):
        for name, (cell, words) in sorted(BAD.items()):
            with self.subTest(case=name):
                path = os.path.join(CASES, name + ".spice")
                with open(path) as handle:
                    self.assertTrue(handle.readline().startswith("* deliberate test bug: "))
                code, output = self.compare(generated(cell), path, cell)
                self.assertFails(code, output, cell, words)

    def test_bad_references_keep_the_other_cells(self):
        for name, (cell, _) in sorted(BAD.items()):
            others = [other for other, reference in REFERENCES.items()
                      if reference == REFERENCES[cell] and other != cell]
            path = os.path.join(CASES, name + ".spice")
            for other in others:
                with self.subTest(case=name, cell=other):
                    code, output = self.compare(generated(other), path, other)
                    self.assertEqual(code, 0, output)

    # inputs that cannot be compared
    def test_missing_generated_netlist(self):
        missing = os.path.join(self.scratch.name, "absent.spice")
        code, output = self.compare(missing, REFERENCE, FIRST)
        self.assertFails(code, output, FIRST, "no generated netlist")

    def test_missing_reference(self):
        missing = os.path.join(self.scratch.name, "absent.spice")
        code, output = self.compare(generated(FIRST), missing, FIRST)
        self.assertFails(code, output, FIRST, "no reference netlist")

    def test_cell_absent_from_generated(self):
        code, output = self.compare(generated(FIRST), REFERENCE, FIRST, UPPER)
        self.assertEqual(code, 1, output)
        self.assertIn(f"reference: {FIRST} matches", output)
        self.assertFails(code, output, UPPER, "no subcircuit conv_stage_upper")

    def test_no_arguments(self):
        code, output = self.compare(generated(FIRST), REFERENCE)
        self.assertEqual(code, 2, output)
        self.assertIn("usage:", output)

    def test_pdk_root_unset(self):
        env = {key: value for key, value in self.env.items() if key != "PDK_ROOT"}
        code, output = self.compare(generated(FIRST), REFERENCE, FIRST, env=env)
        self.assertEqual(code, 1, output)
        self.assertIn("PDK_ROOT is not set", output)

    def test_setup_missing(self):
        env = dict(self.env, PDK_ROOT=self.scratch.name)
        code, output = self.compare(generated(FIRST), REFERENCE, FIRST, env=env)
        self.assertEqual(code, 1, output)
        self.assertIn("no netgen setup", output)

    def test_netgen_missing(self):
        folder = os.path.join(self.scratch.name, "empty")
        os.makedirs(folder)
        tools = [os.path.dirname(shutil.which(tool)) for tool in ("sh", "awk", "rm", "mkdir")]
        env = dict(self.env, PATH=os.pathsep.join([folder] + tools))
        if shutil.which("netgen", path=env["PATH"]):
            self.fail("netgen shares a folder with sh, awk, rm or mkdir")
        code, output = self.compare(generated(FIRST), REFERENCE, FIRST, env=env)
        self.assertEqual(code, 1, output)
        self.assertIn("netgen is not on PATH", output)

    # netgen runs that give no verdict
    def test_netgen_crash(self):
        env = self.fake_netgen("echo 'Segmentation fault' >&2\nexit 139\n")
        code, output = self.compare(generated(FIRST), REFERENCE, FIRST, env=env)
        self.assertFails(code, output, FIRST, "netgen exited with status 139")

    def test_netgen_writes_no_report(self):
        env = self.fake_netgen("exit 0\n")
        code, output = self.compare(generated(FIRST), REFERENCE, FIRST, env=env)
        self.assertFails(code, output, FIRST, "netgen wrote no report")

    def test_report_without_final_result(self):
        env = self.fake_netgen("printf 'Netlists match uniquely.\\nCell pin lists are equivalent.\\n' > \"$6\"\n")
        code, output = self.compare(generated(FIRST), REFERENCE, FIRST, env=env)
        self.assertFails(code, output, FIRST, "no final result")

    def test_final_result_alone(self):
        env = self.fake_netgen("printf 'Final result: Circuits match uniquely.\\n.\\n' > \"$6\"\n")
        code, output = self.compare(generated(FIRST), REFERENCE, FIRST, env=env)
        self.assertFails(code, output, FIRST, "0 comparisons of conv_stage_first")

    def test_stale_report_is_not_read(self):
        self.assertEqual(self.compare(generated(FIRST), REFERENCE, FIRST)[0], 0)
        env = self.fake_netgen("exit 0\n")
        code, output = self.compare(generated(FIRST), REFERENCE, FIRST, env=env)
        self.assertFails(code, output, FIRST, "netgen wrote no report")


if __name__ == "__main__":
    unittest.main()
