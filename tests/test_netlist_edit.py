import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
SCRIPT = os.path.join(ROOT, "benches", "study", "netlist_edit.py")
CASES = os.path.join(ROOT, "tests", "cases", "netlist_edit")
LADDER = os.path.join(CASES, "ladder.spice")


def elements(text):
    cards = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "RCX":
            cards[words[0]] = words[1:]
    return cards


class NetlistEdit(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.out = os.path.join(self.scratch.name, "cells.spice")

    def tearDown(self):
        self.scratch.cleanup()

    def run_edit(self, *options, netlist=LADDER):
        return subprocess.run([sys.executable, SCRIPT, netlist, "-o", self.out, *options],
                              capture_output=True, text=True)

    def edited(self, *options):
        result = self.run_edit(*options)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(self.out) as handle:
            return handle.read()

    def refused(self, says, *options, netlist=LADDER):
        with open(self.out, "w") as handle:
            handle.write("untouched\n")
        before = os.stat(self.out).st_mtime_ns
        result = self.run_edit(*options, netlist=netlist)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(says, result.stderr)
        with open(self.out) as handle:
            self.assertEqual(handle.read(), "untouched\n")
        self.assertEqual(os.stat(self.out).st_mtime_ns, before)
        return result.stderr

    # refusals

    def test_resistor_without_two_nodes(self):
        path = os.path.join(CASES, "resistor_one_node.spice")
        message = self.refused("R2 does not hold two nodes and a number", "--scale-r", "drive=0.5", netlist=path)
        self.assertIn("resistor_one_node.spice:9", message)

    def test_capacitor_without_number(self):
        path = os.path.join(CASES, "capacitor_no_number.spice")
        message = self.refused("C4 does not hold two nodes and a number", "--no-diffusion", netlist=path)
        self.assertIn("capacitor_no_number.spice:24", message)

    def test_instance_without_model(self):
        path = os.path.join(CASES, "instance_no_model.spice")
        message = self.refused("has no nodes and model token", "--no-dummies", netlist=path)
        self.assertIn("instance_no_model.spice:7", message)

    def test_unknown_group(self):
        self.refused("unknown group 'bus'", "--scale-r", "bus=0")
        self.refused("unknown group 'bus'", "--drop-c", "bus:gnd")

    def test_gates_is_no_net_group(self):
        self.refused("resistor group", "--drop-c", "gates:gnd")

    def test_bad_factor(self):
        for factor in ("-1", "half", "nan", "inf", ""):
            self.refused("factor", "--scale-r", f"drive={factor}")
        self.refused("expected GROUP=FACTOR", "--scale-r", "drive")

    def test_group_without_resistor(self):
        self.refused("group 'wells' matches no resistor", "--scale-r", "wells=0")

    def test_group_without_net(self):
        self.refused("group 'wells' matches no net", "--drop-c", "wells:gnd")

    def test_pair_without_capacitor(self):
        self.refused("no capacitor lies between group 'drive' and group 'out'", "--drop-c", "drive:out")

    def test_missing_netlist(self):
        self.refused("cannot read", "--scale-r", "drive=0", netlist=os.path.join(CASES, "absent.spice"))

    def test_no_output_written_on_refusal(self):
        result = self.run_edit("--scale-r", "wells=0")
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(os.path.exists(self.out))

    # edits

    def test_scale_one_is_identical(self):
        with open(LADDER, "rb") as handle:
            source = handle.read()
        for group in ("all", "drive", "gates"):
            self.edited("--scale-r", f"{group}=1")
            with open(self.out, "rb") as handle:
                self.assertEqual(handle.read(), source)

    def test_scale_half(self):
        cards = elements(self.edited("--scale-r", "drive=0.5"))
        self.assertEqual(cards["R1"], ["inp", "inp__t1", "5"])
        self.assertEqual(cards["R2"], ["inp__t1", "inp__n1", "10.25"])
        self.assertEqual(cards["R3"], ["inn", "inn__t1", "6"])
        self.assertEqual(cards["R4"], ["x1_a", "x1_a__t1", "4"])

    def test_groups_multiply(self):
        cards = elements(self.edited("--scale-r", "drive=0.5", "--scale-r", "all=3"))
        self.assertEqual(cards["R1"], ["inp", "inp__t1", "15"])
        self.assertEqual(cards["R13"], ["out", "out__t1", "4.5"])

    def test_short_merges_pieces(self):
        text = self.edited("--scale-r", "drive=0")
        cards = elements(text)
        for name in ("R1", "R2", "R3"):
            self.assertNotIn(name, cards)
        self.assertNotIn("inp__", text)
        self.assertNotIn("inn__", text)
        self.assertEqual(cards["X4"][:2], ["x1_a__t5", "inp"])
        self.assertEqual(cards["X5"][:2], ["x1_b__t5", "inn"])
        self.assertEqual(cards["C1"], ["inp", "gnd", "1e-15"])
        self.assertEqual(cards["C5"], ["inn", "inp", "5e-15"])
        self.assertEqual(cards["R4"], ["x1_a", "x1_a__t1", "4"])

    def test_short_all_leaves_no_resistor(self):
        text = self.edited("--scale-r", "all=0")
        cards = elements(text)
        self.assertFalse([name for name in cards if name.startswith("R")])
        self.assertIsNone(re.search(r"__[tn]\d", text))
        self.assertEqual(cards["X1"][:4], ["x1_a", "x1_b", "gnd", "gnd"])
        self.assertEqual(cards["C2"], ["x1_a", "gnd", "2e-15"])

    def test_drop_pair_either_order(self):
        first = self.edited("--drop-c", "pumped:gnd")
        second = self.edited("--drop-c", "gnd:pumped")
        self.assertEqual(first, second)
        cards = elements(first)
        self.assertNotIn("C2", cards)
        self.assertNotIn("C3", cards)
        for name in ("C1", "C4", "C5", "C6"):
            self.assertIn(name, cards)

    def test_drop_pair_within_group(self):
        cards = elements(self.edited("--drop-c", "pumped:pumped", "--drop-c", "drive:drive"))
        self.assertNotIn("C4", cards)
        self.assertNotIn("C5", cards)
        self.assertIn("C2", cards)

    def test_no_diffusion(self):
        cards = elements(self.edited("--no-diffusion"))
        for name in ("X1", "X2", "X3"):
            self.assertEqual([word for word in cards[name] if word.split("=")[0] in ("ad", "as", "pd", "ps")],
                             ["ad=0", "pd=0", "as=0", "ps=0"])
            self.assertIn("w=2.5", cards[name])
        self.assertEqual(cards["X4"], ["x1_a__t5", "inp__t1", "sky130_fd_pr__cap_mim_m3_1", "l=30", "w=30"])
        self.assertEqual(cards["R1"], ["inp", "inp__t1", "10"])

    def test_no_dummies(self):
        cards = elements(self.edited("--no-dummies"))
        self.assertNotIn("X3", cards)
        for name in ("X1", "X2", "X4", "X5", "R12"):
            self.assertIn(name, cards)

    def test_gates_group(self):
        with open(LADDER) as handle:
            source = elements(handle.read())
        cards = elements(self.edited("--scale-r", "gates=2"))
        self.assertEqual(cards["R7"][2], "200")
        self.assertEqual(cards["R8"][2], "600")
        self.assertEqual(cards["R12"][2], "0.25")
        for name in ("R4", "R9", "R10", "R11"):
            self.assertEqual(cards[name], source[name])

    def test_gates_short_joins_ends(self):
        cards = elements(self.edited("--scale-r", "gates=0"))
        for name in ("R7", "R8", "R12"):
            self.assertNotIn(name, cards)
        self.assertEqual(cards["X1"][1], "x1_b")
        self.assertEqual(cards["X2"][1], "x1_b")
        self.assertEqual(cards["X3"][:4], ["gnd__t2"] * 4)
        self.assertEqual(cards["R9"], ["x1_b", "x1_b__t5", "1"])
        self.assertEqual(cards["R11"], ["gnd", "gnd__t2", "0.25"])

    def test_gates_follow_dropped_dummies(self):
        cards = elements(self.edited("--no-dummies", "--scale-r", "gates=2"))
        self.assertEqual(cards["R12"][2], "0.125")

    def test_capacitance_table(self):
        result = subprocess.run([sys.executable, SCRIPT, LADDER, "--capacitance"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        rows = result.stdout.splitlines()
        self.assertEqual(rows[0], "pair capacitors total_ff")
        self.assertEqual(rows[1:], ["out:gnd 1 6.000", "pumped:gnd 2 5.000", "drive:drive 1 5.000",
                                    "pumped:pumped 1 4.000", "drive:gnd 1 1.000"])


if __name__ == "__main__":
    unittest.main()
