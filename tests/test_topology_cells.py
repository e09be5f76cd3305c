import os
import subprocess
import sys
import unittest

from tests.test_device_stress import ScratchFolder

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
SCRIPT = os.path.join(ROOT, "benches", "study", "topology_cells.py")
GENERATED = os.path.join(ROOT, "netlists", "ccdd_aux3.spice")


class GeneratedLadder(ScratchFolder):
    def run_cells(self, path):
        return subprocess.run([sys.executable, SCRIPT, "--generated", path],
                              capture_output=True, text=True, cwd=ROOT)

    def test_committed_netlist_becomes_lad_gen3(self):
        result = self.run_cells(GENERATED)
        self.assertEqual(result.returncode, 0, result.stderr)
        text = result.stdout
        start = text.index(".subckt lad_gen3 inp inn out gnd")
        body = text[start:text.index(".ends lad_gen3", start)].splitlines()[1:]
        self.assertIn("X1 inp inn ha hb gnd ccdd_aux3_first", body)
        self.assertIn("X2 inp inn ha hb h2a h2b gnd ccdd_aux3_upper", body)
        self.assertIn("X3 inp inn h2a h2b out gnd ccdd_aux3_last", body)
        self.assertEqual(sum(line.startswith("Xr_") for line in body), 52)
        self.assertNotIn("h1a", " ".join(body))
        self.assertIn(".subckt ccdd_aux3_upper inp inn vla vlb vha vhb gnd", text)

    def test_missing_file_fails(self):
        result = self.run_cells(os.path.join(self.folder, "ccdd_aux3.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)

    def test_file_without_its_top_cell_fails(self):
        with open(GENERATED) as handle:
            text = handle.read()
        self.write("ccdd_aux3.spice", text.replace(".subckt ccdd_aux3 inp", ".subckt ccdd_aux3x inp"))
        result = self.run_cells(os.path.join(self.folder, "ccdd_aux3.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no subckt ccdd_aux3 with ports inp inn out gnd", result.stderr)

    def test_top_cell_without_a_half_fails(self):
        with open(GENERATED) as handle:
            text = handle.read()
        self.write("ccdd_aux3.spice", text.replace("h2b", "h2c"))
        result = self.run_cells(os.path.join(self.folder, "ccdd_aux3.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("has no net h2b", result.stderr)

    def test_top_cell_that_already_has_ha_fails(self):
        with open(GENERATED) as handle:
            text = handle.read()
        self.write("ccdd_aux3.spice", text.replace(".ends ccdd_aux3\n", "Xextra ha gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30\n.ends ccdd_aux3\n"))
        result = self.run_cells(os.path.join(self.folder, "ccdd_aux3.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("already has a net ha or hb", result.stderr)


if __name__ == "__main__":
    unittest.main()
