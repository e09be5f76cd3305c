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

SPLIT = """.subckt ccdd_aux3_first inp inn vha vhb gnd
Xs1a1 vhb inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1a2 vhb inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1a3 vhb inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1b1 vha inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1b2 vha inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1b3 vha inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends ccdd_aux3_first
.subckt ccdd_aux3_upper inp inn vla vlb vha vhb gnd
Xs1a1 vhb inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1a2 vhb inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1a3 vhb inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1b1 vha inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1b2 vha inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1b3 vha inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends ccdd_aux3_upper
"""


def cell(text, name):
    """The lines of one subcircuit between its header and its .ends."""
    lines = text.splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    return lines[first + 1:lines.index(f".ends {name}", first)]


def added(before, after, name):
    lines = cell(before, name)
    return [line for line in cell(after, name) if line not in lines]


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

    def test_half_caps_land_in_the_ladder(self):
        text = sizing.half_caps(("h1a", "h2b"), 3)(NETLIST)
        lines = added(NETLIST, text, "ccdd_aux3")
        self.assertEqual(len(lines), 6)
        self.assertIn("Xg_h1a_1 h1a gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30", lines)
        self.assertIn("Xg_h2b_3 h2b gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30", lines)
        self.assertEqual(cell(text, "ccdd_aux3_upper"), cell(NETLIST, "ccdd_aux3_upper"))

    def test_half_caps_without_the_ladder_are_refused(self):
        with self.assertRaisesRegex(sizing.Refused, "half_caps: no .ends of ccdd_aux3"):
            sizing.half_caps(("h1a",), 1)(NETLIST.split(".subckt ccdd_aux3 ")[0])

    def test_an_equalizer_lands_in_its_cell(self):
        text = sizing.equalizer((("h1a", "h1b"), ("h2a", "h2b")), "1meg")(NETLIST)
        self.assertEqual(added(NETLIST, text, "ccdd_aux3"), ["Req_h1a_h1b h1a h1b 1meg", "Req_h2a_h2b h2a h2b 1meg"])
        text = sizing.equalizer((("a", "b"),), "100k", "ccdd_aux3_upper")(NETLIST)
        self.assertEqual(added(NETLIST, text, "ccdd_aux3_upper"), ["Req_a_b a b 100k"])
        self.assertEqual(cell(text, "ccdd_aux3"), cell(NETLIST, "ccdd_aux3"))

    def test_an_equalizer_without_its_cell_is_refused(self):
        with self.assertRaisesRegex(sizing.Refused, "equalizer: no .ends of ccdd_aux3_last"):
            sizing.equalizer((("a", "b"),), "1meg", "ccdd_aux3_last")(NETLIST)

    def test_the_pmos_equalizer_lands_in_stage_two(self):
        text = sizing.pmos_equalizer("dnw", 0.42, 5)(NETLIST)
        self.assertEqual(added(NETLIST, text, "ccdd_aux3_upper"), [
            "Xme b dnw a nwe sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 nf=1",
            "Xse1 nwe b a nwe sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1",
            "Xse2 nwe a b nwe sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1"])
        self.assertEqual(cell(text, "ccdd_aux3"), cell(NETLIST, "ccdd_aux3"))

    def test_a_pmos_equalizer_without_stage_two_is_refused(self):
        with self.assertRaisesRegex(sizing.Refused, "pmos_equalizer: no .ends of ccdd_aux3_upper"):
            sizing.pmos_equalizer("dnw", 0.42, 5)(NETLIST.replace("ccdd_aux3_upper", "ccdd_aux3_last"))

    def test_the_clamp_stacks_from_each_upper_half_to_its_lower_half(self):
        text = sizing.stage_clamp(0.42, 4, stack=3)(NETLIST)
        model = "sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1"
        self.assertEqual(added(NETLIST, text, "ccdd_aux3_upper"), [
            f"Xka1 ka1 ka1 vha nwa {model}", f"Xka2 ka2 ka2 ka1 nwa {model}", f"Xka3 vla vla ka2 nwa {model}",
            f"Xkb1 kb1 kb1 vhb nwb {model}", f"Xkb2 kb2 kb2 kb1 nwb {model}", f"Xkb3 vlb vlb kb2 nwb {model}"])
        self.assertEqual(len(added(NETLIST, sizing.stage_clamp(1, 1)(NETLIST), "ccdd_aux3_upper")), 4)

    def test_a_clamp_without_stage_two_is_refused(self):
        with self.assertRaisesRegex(sizing.Refused, "stage_clamp: no .ends of ccdd_aux3_upper"):
            sizing.stage_clamp(1, 1)(NETLIST.replace("ccdd_aux3_upper", "ccdd_aux3_last"))

    def test_split_units_past_the_kept_ones_go_from_one_stage(self):
        text = sizing.keep_split_units("upper", 1)(SPLIT)
        self.assertEqual([line.split()[0] for line in cell(text, "ccdd_aux3_upper")], ["Xs1a1", "Xs1b1"])
        self.assertEqual(cell(text, "ccdd_aux3_first"), cell(SPLIT, "ccdd_aux3_first"))
        text = sizing.keep_split_units("first", 2)(SPLIT)
        self.assertEqual(len(cell(text, "ccdd_aux3_first")), 4)
        self.assertEqual(cell(text, "ccdd_aux3_upper"), cell(SPLIT, "ccdd_aux3_upper"))

    def test_keeping_every_split_unit_is_refused(self):
        with self.assertRaisesRegex(sizing.Refused, "no split unit past 3 in ccdd_aux3_upper"):
            sizing.keep_split_units("upper", 3)(SPLIT)
        with self.assertRaisesRegex(sizing.Refused, "no split unit past 1 in ccdd_aux3_last"):
            sizing.keep_split_units("last", 1)(SPLIT)


class Extracted(unittest.TestCase):
    def test_points_with_netlist_edits_are_refused(self):
        with self.assertRaisesRegex(sizing.Refused, "netlist edits of clamp_w1_l1, split_upper1 would not"):
            sizing.check_extracted(["sized_a8", "clamp_w1_l1", "split_upper1"])

    def test_points_of_the_description_alone_pass(self):
        sizing.check_extracted(["sized_a8", "dnw_l0_35_f8"])


class Figures(unittest.TestCase):
    def test_key_value_lines_are_read_and_others_skipped(self):
        values = sizing.figures("periods = 80\nvcr = 4.07\nworst transistor pair: x\n")
        self.assertEqual(values, {"periods": 80.0, "vcr": 4.07})

    def test_a_garbled_value_is_refused(self):
        with self.assertRaisesRegex(sizing.Refused, "vcr: not a number"):
            sizing.figures("vcr = 4.0x7\n")


if __name__ == "__main__":
    unittest.main()
