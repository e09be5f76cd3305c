import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir)
CHECK = os.path.join(ROOT, "checks", "guard_ring.py")
DRAW = os.path.join(ROOT, "tests", "cases", "guard_ring", "draw_cases.py")
EDIT = os.path.join(ROOT, "tests", "cases", "guard_ring", "edit_ladder.py")
BUILT = os.path.join(ROOT, "build", "gds")
DESIGNS = os.path.join(ROOT, "designs")

REQUIRED = {
    "clean", "ring_out_400", "ring_out_395", "ring_in_1030", "ring_in_1025",
    "tap_out_180", "tap_out_175", "nwell_gap", "tap_gap", "bare_side", "no_ring",
    "ring_floating", "ring_on_gnd", "ring_on_vl", "ring_on_next_vh",
    "two_dnwells", "no_dnwell", "role_vl",
    "ring_through_met5", "ring_through_cap2m", "conv_role_dnw",
    "split_upper", "split_first", "plain_last", "dnw_through_met5", "dnw_through_cap2m",
    "dnw_on_vla", "dnw_on_vlb", "dnw_on_gnd", "dnw_on_out", "dnw_on_next_half",
    "dnw_floating", "dnw_no_selectors", "dnw_one_selector", "dnw_selector_on_pumped",
    "dnw_one_pwell_net", "dnw_three_pwells", "split_well_on_vha", "split_well_floating",
    "split_well_selector_on_gnd", "split_wells_joined", "split_wells_three",
    "split_wells_joined_and_extra", "split_halves_same_node", "split_no_nmos",
    "split_role_vh", "plain_role_vh", "sources_missing", "sources_one", "sources_text",
    "aux_two", "aux_three", "aux_four", "aux_ten", "aux_stages_over", "aux_stages_under",
    "aux_ring_on_next_selector", "aux_ring_on_previous_selector", "aux_ring_on_vla",
    "aux_ring_on_vlb", "aux_ring_floating", "aux_ring_on_own_pumped", "aux_ring_on_first_pumped",
    "aux_ring_on_own_half", "aux_ring_on_first_half", "aux_ring_on_out", "aux_split_well_on_vha",
    "aux_split_well_on_next_pumped", "aux_split_well_on_next_half", "aux_split_wells_joined",
    "aux_split_wells_extra", "aux_split_halves_same_node", "aux_stages_missing",
    "aux_stages_text", "aux_stages_one", "aux_stages_eleven", "aux_upper_dnwell_missing",
    "aux_last_dnwell_missing", "aux_upper_ring_vh", "aux_first_dnwell",
}

# built ladders and their summaries
LADDERS = {
    "ccdd_aux2": "1 deep n-well, 2 split n-wells",
    "ccdd_aux3": "2 deep n-wells, 4 split n-wells",
    "ccdd_aux4": "3 deep n-wells, 6 split n-wells",
}


def run_check(*descriptions, gds_dir):
    result = subprocess.run([sys.executable, CHECK, *descriptions, "--gds-dir", gds_dir],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


class CheckCase(unittest.TestCase):
    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def assertFails(self, code, output, phrase):
        self.assertEqual(code, 1, output)
        self.assertIn(phrase, output)
        self.assertRegex(output.rstrip().splitlines()[-1], r"^guard rings: FAIL \(\d+ failures?\)$")
        self.assertNotIn("guard rings: PASS", output)


class GuardRing(CheckCase):
    @classmethod
    def setUpClass(cls):
        build = os.path.join(ROOT, "build")
        os.makedirs(build, exist_ok=True)
        cls.folder = tempfile.mkdtemp(prefix="guard_ring_", dir=build)
        subprocess.run([sys.executable, DRAW, cls.folder], check=True)
        cls.cases = []
        with open(os.path.join(cls.folder, "cases.tsv")) as handle:
            for line in handle:
                name, outcome, phrase = line.rstrip("\n").split("\t")
                gds = os.path.join(cls.folder, name + ".gds")
                cls.cases.append((name, outcome, phrase.replace("{gds}", gds)))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def description(self, name):
        return os.path.join(self.folder, name + ".toml")

    def test_case_list_is_whole(self):
        names = {name for name, _, _ in self.cases}
        self.assertLessEqual(REQUIRED, names)

    def test_each_case(self):
        for name, outcome, phrase in self.cases:
            with self.subTest(case=name):
                code, output = run_check(self.description(name), gds_dir=self.folder)
                if outcome == "pass":
                    self.assertEqual(code, 0, output)
                    self.assertIn(phrase, output)
                    self.assertEqual(output.splitlines()[-1], "guard rings: PASS")
                    self.assertNotIn("FAIL", output)
                else:
                    self.assertEqual(outcome, "fail")
                    self.assertFails(code, output, phrase)

    def test_clean_beside_bad_fails_whole_run(self):
        code, output = run_check(self.description("clean"), self.description("ring_on_gnd"),
                                 gds_dir=self.folder)
        self.assertFails(code, output, "ring is on gnd")
        self.assertIn(f"ok {os.path.join(self.folder, 'clean.gds')}: 1 deep n-well", output)
        self.assertEqual(output.splitlines()[-1], "guard rings: FAIL (1 failure)")

    def test_missing_gds_fails(self):
        path = self.write("absent.toml", 'cell = "absent"\n\n[dnwell]\nring = "vh"\n')
        code, output = run_check(path, gds_dir=self.folder)
        self.assertFails(code, output, "absent.gds: no such file")

    def test_empty_gds_fails(self):
        self.write("hollow.gds", "")
        path = self.write("hollow.toml", 'cell = "hollow"\n')
        code, output = run_check(path, gds_dir=self.folder)
        self.assertFails(code, output, "hollow.gds: the file is empty")

    def test_truncated_gds_fails(self):
        with open(os.path.join(self.folder, "clean.gds"), "rb") as handle:
            data = handle.read()
        with open(os.path.join(self.folder, "cut.gds"), "wb") as handle:
            handle.write(data[: len(data) // 2])
        path = self.write("cut.toml", 'cell = "cut"\n\n[dnwell]\nring = "vh"\n')
        code, output = run_check(path, gds_dir=self.folder)
        self.assertFails(code, output, "cut.gds: cannot read the GDS")

    def test_gds_without_cell_fails(self):
        shutil.copy(os.path.join(self.folder, "clean.gds"), os.path.join(self.folder, "renamed.gds"))
        path = self.write("renamed.toml", 'cell = "renamed"\n\n[dnwell]\nring = "vh"\n')
        code, output = run_check(path, gds_dir=self.folder)
        self.assertFails(code, output, "renamed.gds: the GDS has no cell renamed")

    def test_cell_without_shapes_fails(self):
        layout = db.Layout()
        layout.create_cell("blank")
        layout.write(os.path.join(self.folder, "blank.gds"))
        path = self.write("blank.toml", 'cell = "blank"\n')
        code, output = run_check(path, gds_dir=self.folder)
        self.assertFails(code, output, "cell blank holds no shapes")

    def test_missing_description_fails(self):
        path = os.path.join(self.folder, "nowhere.toml")
        code, output = run_check(path, gds_dir=self.folder)
        self.assertFails(code, output, f"FAIL {path}: cannot read the description")

    def test_garbled_description_fails(self):
        path = self.write("garbled.toml", 'cell = "clean\n[dnwell\nring = vh\n')
        code, output = run_check(path, gds_dir=self.folder)
        self.assertFails(code, output, f"FAIL {path}: cannot parse the description")

    def test_description_without_cell_fails(self):
        path = self.write("nameless.toml", 'kind = "conv_stage"\n\n[dnwell]\nring = "vh"\n')
        code, output = run_check(path, gds_dir=self.folder)
        self.assertFails(code, output, f"FAIL {path}: the description has no cell name")

    def test_dnwell_without_ring_fails(self):
        path = self.write("ringless.toml", 'cell = "clean"\n\n[dnwell]\nguard = "gnd"\n')
        code, output = run_check(path, gds_dir=self.folder)
        self.assertFails(code, output, f"FAIL {path}: [dnwell] names no ring net")

    def test_ladder_without_stage_count_fails(self):
        path = self.write("countless.toml", 'cell = "clean"\nkind = "conv_ladder"\n\n[dnwell]\nring = "vh"\n')
        code, output = run_check(path, gds_dir=self.folder)
        self.assertFails(code, output, f"FAIL {path}: the ladder description gives no stage count")

    def test_missing_gds_folder_fails(self):
        code, output = run_check(self.description("clean"),
                                 gds_dir=os.path.join(self.folder, "nothing"))
        self.assertFails(code, output, "clean.gds: no such file")


class BuiltLadders(CheckCase):
    @classmethod
    def setUpClass(cls):
        missing = [name + ".gds" for name in LADDERS
                   if not os.path.isfile(os.path.join(BUILT, name + ".gds"))]
        if missing:
            raise AssertionError(f"build/gds holds no {', '.join(missing)}, run make first")
        build = os.path.join(ROOT, "build")
        cls.folder = tempfile.mkdtemp(prefix="guard_ring_built_", dir=build)
        with open(os.path.join(DESIGNS, "ccdd_aux3.toml")) as handle:
            cls.aux3 = handle.read()
        subprocess.run([sys.executable, EDIT, os.path.join(BUILT, "ccdd_aux3.gds"),
                        os.path.join(DESIGNS, "ccdd_aux3.toml"), cls.folder], check=True)
        with open(os.path.join(cls.folder, "cases.tsv")) as handle:
            cls.cases = [line.rstrip("\n").split("\t") for line in handle]

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def test_built_ladders_pass(self):
        paths = [os.path.join(DESIGNS, name + ".toml") for name in LADDERS]
        code, output = run_check(*paths, gds_dir=BUILT)
        self.assertEqual(code, 0, output)
        for name, summary in LADDERS.items():
            self.assertIn(f"ok {os.path.join(BUILT, name + '.gds')}: {summary}", output)
        self.assertEqual(output.splitlines()[-1], "guard rings: PASS")

    def test_four_stages_against_three_fail(self):
        text, count = re.subn(r"^stages = 3$", "stages = 4", self.aux3, flags=re.M)
        self.assertEqual(count, 1)
        path = self.write("aux3_as_four.toml", text)
        code, output = run_check(path, gds_dir=BUILT)
        self.assertFails(code, output, "ccdd_aux3.gds: 2 deep n-wells, the description expects 3")

    def test_two_stages_against_three_fail(self):
        # a ladder of two takes no [upper] tables
        text, count = re.subn(r"^stages = 3$", "stages = 2", self.aux3, flags=re.M)
        self.assertEqual(count, 1)
        text, count = re.subn(r"^\[upper(\.\w+)?\]\n(?:(?!\[).*\n)*", "", text, flags=re.M)
        self.assertGreater(count, 0)
        path = self.write("aux3_as_two.toml", text)
        code, output = run_check(path, gds_dir=BUILT)
        self.assertFails(code, output, "ccdd_aux3.gds: 2 deep n-wells, the description expects 1")

    def test_upper_dnwell_missing_fails(self):
        text, count = re.subn(r"^\[upper\.dnwell\]\n(?:(?!\[).*\n)*", "", self.aux3, flags=re.M)
        self.assertEqual(count, 1)
        path = self.write("aux3_no_upper_dnwell.toml", text)
        code, output = run_check(path, gds_dir=BUILT)
        self.assertFails(code, output, f"FAIL {path}: [upper] is a split_stage_upper "
                         "and needs a [upper.dnwell] table")

    def test_stage_count_garbled_or_missing_fails(self):
        for name, line in (("aux3_count_text", 'stages = "3"\n'), ("aux3_count_missing", "")):
            with self.subTest(case=name):
                text, count = re.subn(r"^stages = 3\n", line, self.aux3, flags=re.M)
                self.assertEqual(count, 1)
                path = self.write(name + ".toml", text)
                code, output = run_check(path, gds_dir=BUILT)
                self.assertFails(code, output, f"FAIL {path}: the aux_ladder description gives no "
                                 "stage count (stages = 2 to 10)")

    def test_edited_ladders_fail(self):
        names = [name for name, _, _ in self.cases]
        self.assertEqual(names, ["built_ring_floating", "built_ring_on_vla"])
        for name, outcome, phrase in self.cases:
            with self.subTest(case=name):
                self.assertEqual(outcome, "fail")
                path = os.path.join(self.folder, name + ".toml")
                code, output = run_check(path, gds_dir=self.folder)
                self.assertFails(code, output, phrase)
                self.assertEqual(output.splitlines()[-1], "guard rings: FAIL (1 failure)")


if __name__ == "__main__":
    unittest.main()
