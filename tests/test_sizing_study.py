import os
import sys
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), os.pardir))
sys.path.insert(0, os.path.join(ROOT, "benches", "study"))
import sizing  # noqa: E402

DESCRIPTION = """cell = "ccdd_aux3"

[first.nmos]
fingers = 4
placement = "common_centroid"

[upper.nmos]
fingers = 4
"""

NETLIST = """.subckt ccdd_aux3_upper inp inn vla vlb vha vhb gnd
Xmn1 a b vla vla sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=4
Xmn2 b a vlb vlb sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=4
Xca1 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1a1 vhb inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends ccdd_aux3_upper
.subckt ccdd_aux3 inp inn out gnd
x2 inp inn h1a h1b h2a h2b gnd ccdd_aux3_upper
.ends ccdd_aux3
"""


class Description(unittest.TestCase):
    def test_a_key_is_set_in_its_own_table_only(self):
        text = sizing.edit_toml(DESCRIPTION, "d.toml", {"upper.nmos.fingers": 2})
        self.assertIn("[first.nmos]\nfingers = 4\n", text)
        self.assertIn("[upper.nmos]\nfingers = 2\n", text)

    def test_a_string_keeps_its_quotes(self):
        text = sizing.edit_toml(DESCRIPTION, "d.toml", {"first.nmos.placement": "interleaved"})
        self.assertIn('placement = "interleaved"', text)

    def test_a_missing_key_is_refused_with_its_name(self):
        with self.assertRaisesRegex(sizing.Refused, "d.toml: key upper.nmos.placement: not found"):
            sizing.edit_toml(DESCRIPTION, "d.toml", {"upper.nmos.placement": "interleaved"})

    def test_a_missing_table_is_refused(self):
        with self.assertRaisesRegex(sizing.Refused, "last.nmos.fingers"):
            sizing.edit_toml(DESCRIPTION, "d.toml", {"last.nmos.fingers": 2})


class NetlistEdits(unittest.TestCase):
    def test_pump_units_gain_an_upper_unit_and_the_halves_do_not(self):
        text = sizing.stack_pumps(NETLIST)
        self.assertIn("Xca1s a inp sky130_fd_pr__cap_mim_m3_2 W=30 L=30", text)
        self.assertNotIn("Xs1a1s", text)

    def test_halves_stack_when_named(self):
        self.assertIn("Xs1a1s vhb inp sky130_fd_pr__cap_mim_m3_2", sizing.stack_pumps_and_halves(NETLIST))

    def test_a_netlist_without_pump_units_is_refused(self):
        with self.assertRaises(sizing.Refused):
            sizing.stack_pumps(".subckt x a b\n.ends x\n")

    def test_the_sources_cross_with_their_wells(self):
        text = sizing.cross_sources(NETLIST)
        self.assertIn("Xmn1 a b vlb vlb ", text)
        self.assertIn("Xmn2 b a vla vla ", text)

    def test_crossing_a_stage_without_its_nmos_is_refused(self):
        with self.assertRaisesRegex(sizing.Refused, "1 NMOS found"):
            sizing.cross_sources(NETLIST.replace("Xmn2 b a vlb vlb", "Xmp2 b a vhb nwb"))

    def test_the_sink_lands_inside_the_ladder(self):
        text = sizing.sink("1meg")(NETLIST)
        self.assertIn("Rsink out gnd 1meg\n.ends ccdd_aux3\n", text)

    def test_a_sink_without_the_ladder_is_refused(self):
        with self.assertRaises(sizing.Refused):
            sizing.sink("1meg")(".subckt other a\n.ends other\n")


class Figures(unittest.TestCase):
    def test_key_value_lines_are_read_and_others_skipped(self):
        values = sizing.figures("periods = 80\nvcr = 4.07\nworst transistor pair: x\n")
        self.assertEqual(values, {"periods": 80.0, "vcr": 4.07})

    def test_a_garbled_value_is_refused(self):
        with self.assertRaisesRegex(sizing.Refused, "vcr: not a number"):
            sizing.figures("vcr = 4.0x7\n")


if __name__ == "__main__":
    unittest.main()
