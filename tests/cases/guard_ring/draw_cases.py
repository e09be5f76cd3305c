#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "cap2m": (97, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# deep n-well of the stage, in nm
DNWELL = db.Box(0, 0, 14000, 10000)
TAP_WIDTH = 600
LICON = 170
LICON_PITCH = 510
RING_PAD_X = 13000

# one met3 bus a net, risers on met2
BUSES = ["gnd", "vl", "vh", "a", "b", "vh2", "a2", "b2"]
BUS_BOTTOM = 14000
BUS_PITCH = 1000
BUS_WIDTH = 400
BUS_LEFT = -6000
BUS_RIGHT = 41000

# (x, kind, source, gate, drain)
NMOS = [(2500, "n", "vl", "b", "a"), (6500, "n", "vl", "a", "b"), (10000, "n", "vl", "vl", "vl")]
PMOS = [(18500, "p", "vh", "b", "a"), (22500, "p", "vh", "a", "b"),
        (31500, "p", "vh2", "b2", "a2"), (35500, "p", "vh2", "a2", "b2")]
PMOS_WELLS = [(db.Box(17000, 1000, 27000, 8000), 25500, "vh"),
              (db.Box(30000, 1000, 40000, 8000), 38500, "vh2")]
PWELL_TAP = (5000, 6300, "vl")
SUBSTRATE_TAP = (-4500, 3300, "gnd")
EXTRA_DNWELL = db.Box(-14000, 0, -9000, 5000)

# a MIM capacitor between the ring and its tie, under the buses, from the pad's x
MIM_PLATE = db.Box(-1000, 11500, 1000, 13500)
MIM_TOP = db.Box(-700, 11800, 700, 13200)

# split and plain stages: two p-wells in one deep n-well, parted by the selector strip
SPLIT_DNWELL = db.Box(0, 0, 24000, 10000)
STRIP = db.Box(9000, 1000, 15000, 9000)
EXTRA_STRIP = db.Box(19000, 1000, 19600, 9000)
STRIP_TAP_X = 12000
SPLIT_PAD_X = 5000
SPLIT_BUSES = ["gnd", "vla", "vlb", "dnw", "a", "b", "vha", "vhb", "nwa", "nwb", "out",
               "vha2", "a2", "b2"]
SPLIT_BUS_RIGHT = 74000

# (x, source, gate, drain) of the NMOS, then the p-tap of each p-well
SPLIT_NMOS = [(2500, "vla", "b", "a"), (16000, "vlb", "a", "b")]
SPLIT_PTAPS = [(6500, 6300), (20500, 6300)]
SELECTOR_X = [9600, 12300]

# each half: n-well, first device x, tap x, then pumped node, other node, output half, well net
HALVES = [(db.Box(28000, 1000, 41000, 8000), 28600, 40000, "a", "b", "vha", "nwa"),
          (db.Box(43000, 1000, 56000, 8000), 43600, 55000, "b", "a", "vhb", "nwb")]
JOINED_WELL = db.Box(28000, 1000, 56000, 8000)
HALF_PITCH = 2800
PLAIN_WELL = db.Box(28000, 1000, 41000, 8000)
PLAIN_PMOS = [(28600, "p", "out", "b", "a"), (31400, "p", "out", "a", "b"),
              (34200, "p", "a", "out", "out"), (37000, "p", "b", "out", "out")]
PLAIN_TAP_X = 40000
NEXT_WELL = db.Box(58000, 1000, 65000, 8000)
NEXT_PMOS = [(58600, "p", "vha2", "b2", "a2"), (61400, "p", "a2", "vha2", "vha2")]
NEXT_TAP_X = 64000
EXTRA_WELL = db.Box(67000, 1000, 72000, 8000)
EXTRA_PMOS = (67600, "p", "vha", "b", "a")
EXTRA_TAP_X = 71000

LABEL_TEXTTYPE = 5

DEFAULTS = {
    "dnwell": True,
    "extra_dnwell": False,
    "ring": True,
    "ring_out": 800,
    "ring_in": 1600,
    "tap_side": "outer",
    "tap_enclosure": 300,
    "nwell_gap": False,
    "tap_gap": False,
    "bare_side": False,
    "tie": "vh",
    "ring_label": False,
    "nmos": True,
    "hierarchy": False,
    "table": True,
    "role": "vh",
    "stages": None,
    "kind": None,
    "tie_net": "vh",
}

SPLIT_KINDS = ("split_stage_first", "split_stage_upper", "plain_stage_last")

# a clean upper split stage; the ring joins dnw through the strip's n-tap
SPLIT_DEFAULTS = dict(DEFAULTS, **{
    "kind": "split_stage_upper",
    "dnwell": None,
    "table": None,
    "role": "dnw",
    "sources": '["vla", "vlb"]',
    "tie": None,
    "tie_net": "dnw",
    "selectors": 2,
    "selector_sources": ("vla", "vlb"),
    "selector_tap": "dnw",
    "vlb_tap": "vlb",
    "extra_strip": False,
    "half_a_selectors": True,
    "half_a_sources": ("a", "vha"),
    "half_a_tap": "nwa",
    "joined_well": False,
    "extra_main_well": False,
    "half_b_main_on_a": False,
    "next_stage": False,
})

# auxiliary-path ladders, each stage a split stage in a cell of its own, LADDER_PITCH right of
# the one before. The keys from "stages" on change only the description.
LADDER_PITCH = 80000
LADDER_DEFAULTS = {
    "kind": "aux_ladder",
    "drawn": 3,
    "stage_changes": {},
    "stages": "3",
    "top_dnwell": False,
    "first_dnwell": False,
    "upper_table": None,
    "upper_kind": "split_stage_upper",
    "upper_dnwell": True,
    "upper_ring": "dnw",
    "last_dnwell": True,
    "last_ring": "dnw",
    "last_sources": '["vla", "vlb"]',
}

# name, changes from the defaults, outcome, phrase
CASES = [
    ("clean", {}, "pass", "ok {gds}: 1 deep n-well"),
    ("ring_out_400", {"ring_out": 400}, "pass", "ok {gds}: 1 deep n-well"),
    ("ring_out_395", {"ring_out": 395}, "fail",
     "no closed n-well ring over its edge: n-well reaches less than 0.40 um outside the edge"),
    ("ring_in_1030", {"ring_in": 1030}, "pass", "ok {gds}: 1 deep n-well"),
    ("ring_in_1025", {"ring_in": 1025}, "fail",
     "no closed n-well ring over its edge: n-well reaches less than 1.03 um inside the edge"),
    ("tap_out_180", {"tap_enclosure": 180}, "pass", "ok {gds}: 1 deep n-well"),
    ("tap_out_175", {"tap_enclosure": 175}, "fail",
     "n-tap enclosed by the ring n-well by less than 0.18 um"),
    ("tap_in_180", {"tap_side": "inner", "tap_enclosure": 180}, "pass", "ok {gds}: 1 deep n-well"),
    ("tap_in_175", {"tap_side": "inner", "tap_enclosure": 175}, "fail",
     "n-tap enclosed by the ring n-well by less than 0.18 um"),
    ("nwell_gap", {"nwell_gap": True}, "fail",
     "no closed n-well ring over its edge: gap in the n-well"),
    ("tap_gap", {"tap_gap": True}, "fail", "n-tap of the ring does not close round the isolated p-well"),
    ("bare_side", {"bare_side": True}, "fail", "ring n-tap more than 1.0 um from a licon"),
    ("no_ring", {"ring": False}, "fail", "no closed n-well ring over its edge"),
    ("ring_floating", {"tie": None}, "fail", "ring is floating"),
    ("ring_on_gnd", {"tie": "gnd"}, "fail", "ring is on gnd"),
    ("ring_on_vl", {"tie": "vl"}, "fail", "ring is on vl"),
    ("ring_on_drain", {"tie": "a"}, "fail", "ring is on a drain"),
    ("clean_in_hierarchy", {"hierarchy": True}, "pass", "ok {gds}: 1 deep n-well"),
    ("ring_on_gnd_in_hierarchy", {"tie": "gnd", "hierarchy": True}, "fail", "ring is on gnd"),
    ("ring_on_next_vh", {"tie": "vh2"}, "fail", "ring is on another net"),
    ("ring_floating_labelled", {"tie": None, "ring_label": True}, "fail", "ring is floating"),
    ("ring_through_mim", {"tie": "mim"}, "fail", "ring is floating"),
    ("no_stage_nmos", {"nmos": False}, "fail", "cannot resolve vl: no NMOS in the isolated p-well"),
    ("two_dnwells", {"extra_dnwell": True}, "fail", "2 deep n-wells, the description expects 1"),
    ("no_dnwell", {"dnwell": False}, "fail", "0 deep n-wells, the description expects 1"),
    ("unexpected_dnwell", {"table": False}, "fail", "1 deep n-well, the description expects 0"),
    ("first_stage", {"dnwell": False, "ring": False, "table": False}, "pass",
     "ok {gds}: 0 deep n-wells"),
    ("role_vl", {"role": "vl"}, "fail", "[dnwell] ring names vl, but a ring can only be on vh"),
    ("ladder_of_two", {"stages": 2}, "pass", "ok {gds}: 1 deep n-well"),
    ("ladder_of_three", {"stages": 3}, "fail", "1 deep n-well, the description expects 2"),
    ("ring_through_met5", {"tie": "met5"}, "pass", "ok {gds}: 1 deep n-well"),
    ("ring_through_cap2m", {"tie": "cap2m"}, "fail", "ring is floating"),
    ("conv_role_dnw", {"role": "dnw"}, "fail",
     "[dnwell] ring names dnw, but a ring can only be on vh in a conv_stage description"),
    ("mystery_kind_vh", {"kind": "mystery"}, "pass", "ok {gds}: 1 deep n-well"),
    ("mystery_kind_dnw", {"kind": "mystery", "role": "dnw"}, "fail",
     "[dnwell] ring names dnw, but a ring can only be on vh in a mystery description"),

    # split and plain stages
    ("split_upper", {"kind": "split_stage_upper"}, "pass",
     "ok {gds}: 1 deep n-well, 2 split n-wells"),
    ("split_upper_in_hierarchy", {"kind": "split_stage_upper", "hierarchy": True}, "pass",
     "ok {gds}: 1 deep n-well, 2 split n-wells"),
    ("split_first", {"kind": "split_stage_first"}, "pass",
     "ok {gds}: 0 deep n-wells, 2 split n-wells"),
    ("plain_last", {"kind": "plain_stage_last"}, "pass", "ok {gds}: 1 deep n-well"),
    ("plain_last_with_next", {"kind": "plain_stage_last", "next_stage": True}, "pass",
     "ok {gds}: 1 deep n-well"),
    ("dnw_tied_too", {"kind": "split_stage_upper", "tie": "dnw"}, "pass",
     "ok {gds}: 1 deep n-well, 2 split n-wells"),
    ("dnw_through_met5", {"kind": "split_stage_upper", "tie": "met5", "selector_tap": None},
     "pass", "ok {gds}: 1 deep n-well, 2 split n-wells"),
    ("dnw_through_cap2m", {"kind": "split_stage_upper", "tie": "cap2m", "selector_tap": None},
     "fail", "deep n-well at (0.000, 0.000) um: ring is floating"),
    ("dnw_through_mim", {"kind": "plain_stage_last", "tie": "mim", "selector_tap": None},
     "fail", "deep n-well at (0.000, 0.000) um: ring is floating"),
    ("dnw_on_vla", {"kind": "split_stage_upper", "tie": "vla"}, "fail",
     "deep n-well at (0.000, 0.000) um: ring is on one of its p-well nets (vla or vlb, "
     "the p-well at (1.600, 1.600) um), the description names dnw"),
    ("dnw_on_vlb", {"kind": "plain_stage_last", "tie": "vlb"}, "fail",
     "ring is on one of its p-well nets (vla or vlb, the p-well at (15.000, 1.600) um)"),
    ("dnw_on_gnd", {"kind": "split_stage_upper", "tie": "gnd"}, "fail",
     "ring is on gnd (the substrate), the description names dnw"),
    ("dnw_on_out", {"kind": "plain_stage_last", "tie": "out"}, "fail",
     "ring is on an output of the stage (a main PMOS source), the description names dnw"),
    ("dnw_on_vha", {"kind": "split_stage_upper", "tie": "vha"}, "fail",
     "ring is on an output of the stage (a main PMOS source)"),
    ("dnw_on_pumped", {"kind": "split_stage_upper", "tie": "b"}, "fail",
     "ring is on a pumped node (an NMOS drain)"),
    ("dnw_on_next_half", {"kind": "split_stage_upper", "next_stage": True, "tie": "vha2"}, "fail",
     "ring is on another net: besides its selector pair, PMOS join it to 1 net other than "
     "its p-well nets (vla and vlb)"),
    ("dnw_floating", {"kind": "split_stage_upper", "selector_tap": None}, "fail",
     "ring is floating: no source or drain of any device reaches it"),
    ("dnw_no_selectors", {"kind": "plain_stage_last", "selectors": 0}, "fail",
     "ring is floating: no source or drain of any device reaches it"),
    ("dnw_no_selectors_tied", {"kind": "plain_stage_last", "selectors": 0, "tie": "dnw"}, "fail",
     "ring is floating"),
    ("dnw_one_selector", {"kind": "split_stage_upper", "selectors": 1}, "fail",
     "the selector pair is incomplete: the PMOS on the ring reach only 1 of its p-well nets"),
    ("dnw_selector_on_pumped", {"kind": "split_stage_upper", "selector_sources": ("vla", "a")},
     "fail", "a selector source is on another net: the PMOS on the ring reach 1 of its p-well "
     "nets (vla and vlb) and 1 other net"),
    ("dnw_selector_on_gnd", {"kind": "plain_stage_last", "selector_sources": ("gnd", "vlb")},
     "fail", "a selector source is on another net"),
    ("dnw_selectors_on_vla", {"kind": "split_stage_upper", "selector_sources": ("vla", "vla")},
     "fail", "the selector pair is incomplete: the PMOS on the ring reach only 1 of"),
    ("dnw_one_pwell_net", {"kind": "split_stage_upper", "vlb_tap": "vla"}, "fail",
     "it holds 1 isolated p-well net, but a ring on dnw needs exactly two (vla and vlb)"),
    ("dnw_three_pwells", {"kind": "split_stage_upper", "extra_strip": True}, "fail",
     "it holds 3 isolated p-well nets, but a ring on dnw needs exactly two"),
    ("split_well_on_vha", {"kind": "split_stage_upper", "half_a_selectors": False,
                           "half_a_tap": "vha"}, "fail",
     "n-well at (28.000, 1.000) um: n-well is on its output half alone"),
    ("split_first_well_on_vha", {"kind": "split_stage_first", "half_a_selectors": False,
                                 "half_a_tap": "vha"}, "fail",
     "n-well at (28.000, 1.000) um: n-well is on its output half alone"),
    ("split_well_on_a", {"kind": "split_stage_first", "half_a_selectors": False,
                         "half_a_tap": "a"}, "fail", "n-well is on its pumped node alone"),
    ("split_well_floating", {"kind": "split_stage_upper", "half_a_tap": None}, "fail",
     "n-well at (28.000, 1.000) um: n-well is floating"),
    ("split_well_selector_on_gnd", {"kind": "split_stage_first", "half_a_sources": ("a", "gnd")},
     "fail", "n-well at (28.000, 1.000) um: a selector source is on another net: the PMOS on "
     "the n-well reach 1 of its two nets (pumped node and output half) and 1 other net"),
    ("split_well_on_dnw", {"kind": "split_stage_upper", "half_a_tap": "dnw"}, "fail",
     "n-well at (28.000, 1.000) um: n-well is on another net: the PMOS on it reach 2 other nets "
     "and none of its two nets (pumped node and output half)"),
    ("split_wells_joined", {"kind": "split_stage_upper", "joined_well": True}, "fail",
     "1 n-well outside the deep n-wells holds a main PMOS, a split stage has exactly two"),
    ("split_wells_three", {"kind": "split_stage_first", "extra_main_well": True}, "fail",
     "3 n-wells outside the deep n-wells hold a main PMOS, a split stage has exactly two"),
    ("split_wells_joined_and_extra", {"kind": "split_stage_upper", "joined_well": True,
                                      "extra_main_well": True}, "fail",
     "n-well at (28.000, 1.000) um: it holds the main PMOS of 2 halves, a split n-well holds one"),
    ("split_halves_same_node", {"kind": "split_stage_first", "half_b_main_on_a": True}, "fail",
     "both split n-wells hold the main PMOS of the same pumped node"),
    ("split_no_nmos", {"kind": "split_stage_first", "nmos": False}, "fail",
     "cannot resolve the pumped nodes: 0 nets are drains of a cross-coupled NMOS pair"),
    ("split_role_vh", {"kind": "split_stage_upper", "role": "vh"}, "fail",
     "[dnwell] ring names vh, but a ring can only be on dnw in a split_stage_upper description"),
    ("plain_role_vh", {"kind": "plain_stage_last", "role": "vh"}, "fail",
     "[dnwell] ring names vh, but a ring can only be on dnw in a plain_stage_last description"),
    ("upper_without_dnwell_table", {"kind": "split_stage_upper", "table": False}, "fail",
     'a split_stage_upper description needs a [dnwell] table with ring = "dnw"'),
    ("first_with_dnwell_table", {"kind": "split_stage_first", "table": True}, "fail",
     "a split_stage_first description has its NMOS on the substrate, so it takes no [dnwell] table"),
    ("first_with_dnwell_drawn", {"kind": "split_stage_first", "dnwell": True}, "fail",
     "1 deep n-well, the description expects 0"),
    ("sources_missing", {"kind": "split_stage_upper", "sources": None}, "fail",
     "[dnwell] names no selector sources"),
    ("sources_one", {"kind": "plain_stage_last", "sources": '["vla"]'}, "fail",
     "[dnwell] sources must name the two p-well nets"),
    ("sources_three", {"kind": "split_stage_upper", "sources": '["vla", "vlb", "gnd"]'}, "fail",
     "[dnwell] sources must name the two p-well nets"),
    ("sources_twice", {"kind": "split_stage_upper", "sources": '["vla", "vla"]'}, "fail",
     "[dnwell] sources must name the two p-well nets"),
    ("sources_text", {"kind": "split_stage_upper", "sources": '"vla vlb"'}, "fail",
     "[dnwell] sources must name the two p-well nets"),
    ("sources_empty_name", {"kind": "split_stage_upper", "sources": '["vla", ""]'}, "fail",
     "[dnwell] sources must name the two p-well nets"),

    # auxiliary-path ladders, deep n-wells of stages 2, 3 and 4 at x = 80, 160 and 240 um
    ("aux_two", {"kind": "aux_ladder", "drawn": 2, "stages": "2"}, "pass",
     "ok {gds}: 1 deep n-well, 2 split n-wells"),
    ("aux_three", {"kind": "aux_ladder"}, "pass", "ok {gds}: 2 deep n-wells, 4 split n-wells"),
    ("aux_four", {"kind": "aux_ladder", "drawn": 4, "stages": "4"}, "pass",
     "ok {gds}: 3 deep n-wells, 6 split n-wells"),
    ("aux_ten", {"kind": "aux_ladder", "drawn": 10, "stages": "10"}, "pass",
     "ok {gds}: 9 deep n-wells, 18 split n-wells"),
    ("aux_stages_over", {"kind": "aux_ladder", "stages": "4"}, "fail",
     "2 deep n-wells, the description expects 3"),
    ("aux_stages_under", {"kind": "aux_ladder", "stages": "2", "upper_table": False}, "fail",
     "2 deep n-wells, the description expects 1"),
    ("aux_ring_on_next_selector", {"kind": "aux_ladder",
                                   "stage_changes": {2: {"selector_tap": "dnw3"}}}, "fail",
     "deep n-well at (80.000, 0.000) um: ring is on another stage's selector output (that of "
     "the deep n-well at (160.000, 0.000) um), the description names dnw"),
    ("aux_ring_on_previous_selector", {"kind": "aux_ladder",
                                       "stage_changes": {3: {"selector_tap": "dnw2"}}}, "fail",
     "deep n-well at (160.000, 0.000) um: ring is on another stage's selector output (that of "
     "the deep n-well at (80.000, 0.000) um)"),
    ("aux_four_ring_on_next_selector", {"kind": "aux_ladder", "drawn": 4, "stages": "4",
                                        "stage_changes": {3: {"selector_tap": "dnw4"}}}, "fail",
     "deep n-well at (160.000, 0.000) um: ring is on another stage's selector output (that of "
     "the deep n-well at (240.000, 0.000) um)"),
    ("aux_ring_on_vla", {"kind": "aux_ladder",
                         "stage_changes": {2: {"tie": "vla", "selector_tap": None}}}, "fail",
     "deep n-well at (80.000, 0.000) um: ring is on one of its p-well nets (the p-well at "
     "(81.600, 1.600) um), the description names dnw"),
    ("aux_ring_on_vlb", {"kind": "aux_ladder",
                         "stage_changes": {3: {"tie": "vlb", "selector_tap": None}}}, "fail",
     "deep n-well at (160.000, 0.000) um: ring is on one of its p-well nets (the p-well at "
     "(175.000, 1.600) um)"),
    ("aux_ring_floating", {"kind": "aux_ladder", "stage_changes": {3: {"selector_tap": None}}},
     "fail", "deep n-well at (160.000, 0.000) um: ring is floating: no source or drain of any "
     "device reaches it"),
    ("aux_ring_on_gnd", {"kind": "aux_ladder", "stage_changes": {2: {"tie": "gnd"}}}, "fail",
     "deep n-well at (80.000, 0.000) um: ring is on gnd (the substrate)"),
    ("aux_ring_on_own_pumped", {"kind": "aux_ladder", "stage_changes": {2: {"tie": "b"}}},
     "fail", "deep n-well at (80.000, 0.000) um: ring is on a pumped node (an NMOS drain)"),
    ("aux_ring_on_first_pumped", {"kind": "aux_ladder", "stage_changes": {3: {"tie": "a1"}}},
     "fail", "deep n-well at (160.000, 0.000) um: ring is on a pumped node (an NMOS drain)"),
    ("aux_ring_on_own_half", {"kind": "aux_ladder", "stage_changes": {2: {"tie": "vha"}}},
     "fail", "deep n-well at (80.000, 0.000) um: ring is on an output of a stage "
     "(a main PMOS source)"),
    ("aux_ring_on_first_half", {"kind": "aux_ladder", "stage_changes": {3: {"tie": "h1b"}}},
     "fail", "deep n-well at (160.000, 0.000) um: ring is on an output of a stage"),
    ("aux_ring_on_out", {"kind": "aux_ladder", "stage_changes": {3: {"tie": "out"}}}, "fail",
     "deep n-well at (160.000, 0.000) um: ring is on an output of a stage"),
    ("aux_split_well_on_vha", {"kind": "aux_ladder", "stage_changes": {
        2: {"half_a_selectors": False, "half_a_tap": "vha"}}}, "fail",
     "n-well at (108.000, 1.000) um: n-well is on its output half alone"),
    ("aux_first_split_well_on_vha", {"kind": "aux_ladder", "stage_changes": {
        1: {"half_a_selectors": False, "half_a_tap": "vha"}}}, "fail",
     "n-well at (28.000, 1.000) um: n-well is on its output half alone"),
    ("aux_split_well_floating", {"kind": "aux_ladder",
                                 "stage_changes": {2: {"half_a_tap": None}}}, "fail",
     "n-well at (108.000, 1.000) um: n-well is floating"),
    ("aux_split_well_on_next_pumped", {"kind": "aux_ladder",
                                       "stage_changes": {1: {"half_a_tap": "a2"}}}, "fail",
     "n-well at (28.000, 1.000) um: n-well is on another stage's pumped node"),
    ("aux_split_well_on_next_half", {"kind": "aux_ladder",
                                     "stage_changes": {1: {"half_a_tap": "h2b"}}}, "fail",
     "n-well at (28.000, 1.000) um: n-well is on another stage's output"),
    ("aux_split_well_on_other_half", {"kind": "aux_ladder",
                                      "stage_changes": {2: {"half_a_tap": "vhb"}}}, "fail",
     "n-well at (108.000, 1.000) um: n-well is on the other half's output"),
    ("aux_split_wells_joined", {"kind": "aux_ladder",
                                "stage_changes": {2: {"joined_well": True}}}, "fail",
     "3 n-wells outside the deep n-wells hold the main PMOS of a split half, a ladder of 3 "
     "stages has exactly 4 (one for each half of stages 1 to 2)"),
    ("aux_split_wells_extra", {"kind": "aux_ladder",
                               "stage_changes": {1: {"extra_main_well": True}}}, "fail",
     "5 n-wells outside the deep n-wells hold the main PMOS of a split half, a ladder of 3 "
     "stages has exactly 4"),
    ("aux_split_halves_same_node", {"kind": "aux_ladder",
                                    "stage_changes": {2: {"half_b_main_on_a": True}}}, "fail",
     "two split n-wells hold the main PMOS of the same pumped node"),
    ("aux_no_nmos", {"kind": "aux_ladder", "stage_changes": {2: {"nmos": False}}}, "fail",
     "cannot resolve the pumped nodes: 4 nets are drains of a cross-coupled NMOS pair, "
     "a ladder of 3 stages has 6"),
    ("aux_stages_missing", {"kind": "aux_ladder", "stages": None}, "fail",
     "the aux_ladder description gives no stage count (stages = 2 to 10)"),
    ("aux_stages_text", {"kind": "aux_ladder", "stages": '"three"'}, "fail",
     "the aux_ladder description gives no stage count"),
    ("aux_stages_true", {"kind": "aux_ladder", "stages": "true"}, "fail",
     "the aux_ladder description gives no stage count"),
    ("aux_stages_float", {"kind": "aux_ladder", "stages": "3.0"}, "fail",
     "the aux_ladder description gives no stage count"),
    ("aux_stages_one", {"kind": "aux_ladder", "drawn": 2, "stages": "1"}, "fail",
     "stages = 1, but an aux_ladder has 2 to 10 stages"),
    ("aux_stages_eleven", {"kind": "aux_ladder", "stages": "11"}, "fail",
     "stages = 11, but an aux_ladder has 2 to 10 stages"),
    ("aux_upper_dnwell_missing", {"kind": "aux_ladder", "upper_dnwell": False}, "fail",
     '[upper] is a split_stage_upper and needs a [upper.dnwell] table with ring = "dnw"'),
    ("aux_last_dnwell_missing", {"kind": "aux_ladder", "last_dnwell": False}, "fail",
     '[last] is a plain_stage_last and needs a [last.dnwell] table with ring = "dnw"'),
    ("aux_upper_missing", {"kind": "aux_ladder", "upper_table": False}, "fail",
     "the aux_ladder description has no [upper] table"),
    ("aux_upper_in_two", {"kind": "aux_ladder", "drawn": 2, "stages": "2", "upper_table": True},
     "fail", "a ladder of 2 stages has no split upper stage, so it takes no [upper] table"),
    ("aux_upper_ring_vh", {"kind": "aux_ladder", "upper_ring": "vh"}, "fail",
     "[upper.dnwell] ring names vh, but a ring can only be on dnw in an aux_ladder description"),
    ("aux_last_ring_vla", {"kind": "aux_ladder", "last_ring": "vla"}, "fail",
     "[last.dnwell] ring names vla, but a ring can only be on dnw"),
    ("aux_first_dnwell", {"kind": "aux_ladder", "first_dnwell": True}, "fail",
     "[first] is a split_stage_first, which has its NMOS on the substrate, so it takes no "
     "[first.dnwell] table"),
    ("aux_last_sources_missing", {"kind": "aux_ladder", "last_sources": None}, "fail",
     "[last.dnwell] names no selector sources"),
    ("aux_last_sources_one", {"kind": "aux_ladder", "last_sources": '["vla"]'}, "fail",
     "[last.dnwell] sources must name the two p-well nets"),
    ("aux_upper_kind", {"kind": "aux_ladder", "upper_kind": "plain_stage_last"}, "fail",
     "[upper] kind is 'plain_stage_last', the upper stage of an aux_ladder is a split_stage_upper"),
    ("aux_top_dnwell", {"kind": "aux_ladder", "top_dnwell": True}, "fail",
     "an aux_ladder description gives its deep n-wells in [upper.dnwell] and [last.dnwell], "
     "so it takes no [dnwell] table"),
]


class Drawing:
    def __init__(self, name, hierarchy, buses=BUSES):
        self.buses = buses
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        if hierarchy:
            # the stage one level down, mirrored and moved, to exercise the flattening
            top = self.cell
            self.cell = self.layout.create_cell(name + "_core")
            top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(db.Trans.M90, 50000, -7000)))
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def add(self, layer, shape):
        self.cell.shapes(self.index[layer]).insert(shape)

    def square(self, layer, x, y, size):
        half = size // 2
        self.add(layer, db.Box(x - half, y - half, x + half, y + half))

    def riser(self, x, y, net):
        # li, mcon and met1 over a licon, then via1, a met2 riser and via2 onto the bus
        self.square("li", x, y, 370)
        self.square("mcon", x, y, 170)
        self.square("met1", x, y, 470)
        self.square("via1", x, y, 150)
        bus = self.bus(net)
        self.add("met2", db.Box(x - 150, y - 150, x + 150, bus + BUS_WIDTH))
        self.square("via2", x, bus + BUS_WIDTH // 2, 150)

    def bus(self, net):
        return BUS_BOTTOM + BUS_PITCH * self.buses.index(net)

    def stub(self, x, y):
        # contact stack with no metal beyond met1
        self.square("licon", x, y, LICON)
        self.square("li", x, y, 370)
        self.square("mcon", x, y, 170)
        self.square("met1", x, y, 470)

    def buses_across(self, right):
        for number, net in enumerate(self.buses):
            bottom = BUS_BOTTOM + BUS_PITCH * number
            self.add("met3", db.Box(BUS_LEFT, bottom, right, bottom + BUS_WIDTH))
            self.label("met3", BUS_LEFT + 200, bottom + BUS_WIDTH // 2, net)

    def contact(self, x, y, net):
        self.square("licon", x, y, LICON)
        self.riser(x, y, net)

    def mos(self, x, kind, source, gate, drain):
        self.add("diff", db.Box(x, 3000, x + 2000, 4000))
        self.add("poly", db.Box(x + 900, 2700, x + 1100, 4700))
        self.add("poly", db.Box(x + 800, 4300, x + 1200, 4700))
        self.add("nsdm" if kind == "n" else "psdm", db.Box(x - 200, 2800, x + 2200, 4200))
        self.contact(x + 385, 3500, source)
        self.contact(x + 1000, 4500, gate)
        self.contact(x + 1615, 3500, drain)

    def tap(self, x, y, kind, net):
        box = db.Box(x - 500, y - 300, x + 500, y + 300)
        self.add("tap", box)
        self.add("nsdm" if kind == "n" else "psdm", box.enlarged(125, 125))
        if net is None:
            self.stub(x, y)
        else:
            self.contact(x, y, net)

    def label(self, layer, x, y, name):
        # texts on the drawing and on the label datatype, neither of which the check may read
        pair = LAYERS[layer]
        for datatype in (pair[1], LABEL_TEXTTYPE):
            index = self.layout.layer(pair[0], datatype)
            self.cell.shapes(index).insert(db.Text(name, db.Trans(x, y)))

    def write(self, path):
        self.layout.write(path)


class StageDrawing(Drawing):
    # a stage of a ladder in a cell of its own, its nets renamed onto the ladder's buses
    def __init__(self, ladder, name, names):
        self.buses = ladder.buses
        self.layout = ladder.layout
        self.index = ladder.index
        self.cell = self.layout.create_cell(name)
        self.names = names

    def bus(self, net):
        return super().bus(self.names.get(net, net))


def loop(outer, inner, box=DNWELL):
    region = db.Region(box)
    return region.sized(outer) - region.sized(inner)


def licon_centres(offset, box=DNWELL):
    # corners and evenly spaced points along the rectangle at offset from the deep n-well edge
    left, bottom = box.left - offset, box.bottom - offset
    right, top = box.right + offset, box.top + offset
    centres = []
    for start, end in (((left, bottom), (right, bottom)), ((right, bottom), (right, top)),
                       ((right, top), (left, top)), ((left, top), (left, bottom))):
        length = abs(end[0] - start[0]) + abs(end[1] - start[1])
        steps = -(-length // LICON_PITCH)
        for step in range(steps):
            x = start[0] + (end[0] - start[0]) * step // steps
            y = start[1] + (end[1] - start[1]) * step // steps
            centres.append((x - x % 5, y - y % 5, (start, end)))
    return centres


def draw_ring(drawing, case, box=DNWELL, pad_x=RING_PAD_X):
    ring_out, ring_in = case["ring_out"], case["ring_in"]
    if case["tap_side"] == "outer":
        tap_outer = ring_out - case["tap_enclosure"]
    else:
        tap_outer = -ring_in + case["tap_enclosure"] + TAP_WIDTH
    tap_inner = tap_outer - TAP_WIDTH
    centre = tap_outer - TAP_WIDTH // 2

    well = loop(ring_out, -ring_in, box)
    if case["nwell_gap"]:
        well -= db.Region(db.Box(-ring_out - 100, 4500, ring_in + 100, 5500))
    drawing.add("nwell", well)

    tap = loop(tap_outer, tap_inner, box)
    gap = db.Box(-tap_outer - 100, 4700, -tap_inner + 100, 5300)
    if case["tap_gap"]:
        tap -= db.Region(gap)
    drawing.add("tap", tap)
    drawing.add("nsdm", tap.sized(125))

    for x, y, (start, end) in licon_centres(centre, box):
        square = db.Box(x - LICON // 2, y - LICON // 2, x + LICON // 2, y + LICON // 2)
        if case["tap_gap"] and square.overlaps(gap):
            continue
        right = box.right + centre
        if case["bare_side"] and start[0] == end[0] == right and y not in (start[1], end[1]):
            continue
        drawing.add("licon", square)
    drawing.add("li", loop(centre + 185, centre - 185, box))

    pad_y = box.top + centre
    if case["tie"] is None:
        drawing.square("mcon", pad_x, pad_y, 170)
        drawing.square("met1", pad_x, pad_y, 470)
    elif case["tie"] == "mim":
        draw_mim_tie(drawing, pad_x, pad_y, case["tie_net"])
    elif case["tie"] in ("met5", "cap2m"):
        draw_met5_tie(drawing, pad_x, pad_y, case["tie_net"], case["tie"] == "cap2m")
    else:
        drawing.riser(pad_x, pad_y, case["tie"])
    if case["ring_label"]:
        drawing.label("met1", pad_x, pad_y, "vh")
        drawing.label("li", pad_x, pad_y, "vh")


def draw_mim_tie(drawing, x, pad_y, net):
    # ring to the bottom plate, top plate to the bus through met4: joined only across the capacitor
    drawing.square("li", x, pad_y, 370)
    drawing.square("mcon", x, pad_y, 170)
    drawing.square("met1", x, pad_y, 470)
    drawing.square("via1", x, pad_y, 150)
    drawing.add("met2", db.Box(x - 150, pad_y - 150, x + 150, 12150))
    drawing.square("via2", x, 12000, 150)
    drawing.add("met3", MIM_PLATE.moved(x, 0))
    drawing.add("capm", MIM_TOP.moved(x, 0))
    drawing.square("via3", x, 12800, 200)
    bus = drawing.bus(net)
    drawing.add("met4", db.Box(x - 200, 12600, x + 200, bus + BUS_WIDTH))
    drawing.square("via3", x, bus + BUS_WIDTH // 2, 200)


def draw_met5_tie(drawing, x, pad_y, net, dielectric):
    # ring up to a met4 plate, via4 to met5 and back down onto the bus; with cap2m on the
    # plate the via4 lands on its top plate, so the ring reaches the bus only across it
    drawing.square("li", x, pad_y, 370)
    drawing.square("mcon", x, pad_y, 170)
    drawing.square("met1", x, pad_y, 470)
    drawing.square("via1", x, pad_y, 150)
    drawing.add("met2", db.Box(x - 150, pad_y - 150, x + 150, 11800))
    drawing.square("via2", x, 11650, 150)
    drawing.square("met3", x, 11650, 400)
    drawing.square("via3", x, 11650, 200)
    drawing.add("met4", MIM_PLATE.moved(x, 0))
    if dielectric:
        drawing.add("cap2m", MIM_TOP.moved(x, 0))
    drawing.square("via4", x, 12800, 200)
    middle = drawing.bus(net) + BUS_WIDTH // 2
    drawing.add("met5", db.Box(x - 200, 12600, x + 200, middle + 300))
    drawing.square("via4", x, middle, 200)
    drawing.square("met4", x, middle, 600)
    drawing.square("via3", x, middle, 200)


def draw(case, name, folder):
    drawing = Drawing(name, case["hierarchy"])
    if case["dnwell"]:
        drawing.add("dnwell", DNWELL)
    if case["extra_dnwell"]:
        drawing.add("dnwell", EXTRA_DNWELL)
    if case["ring"]:
        draw_ring(drawing, case)

    for device in (NMOS if case["nmos"] else []) + PMOS:
        drawing.mos(*device)
    for box, tap_x, net in PMOS_WELLS:
        drawing.add("nwell", box)
        drawing.tap(tap_x, 6300, "n", net)
    drawing.tap(PWELL_TAP[0], PWELL_TAP[1], "p", PWELL_TAP[2])
    drawing.tap(SUBSTRATE_TAP[0], SUBSTRATE_TAP[1], "p", SUBSTRATE_TAP[2])
    drawing.buses_across(BUS_RIGHT)
    drawing.write(os.path.join(folder, name + ".gds"))

    if case["stages"] is None:
        lines = [f'cell = "{name}"', f'kind = "{case["kind"] or "conv_stage"}"']
    else:
        lines = [f'cell = "{name}"', 'kind = "conv_ladder"', f'stages = {case["stages"]}']
    lines += ["", "[nmos]", 'device = "sky130_fd_pr__nfet_01v8_lvt"', 'body = "vl"']
    if case["table"]:
        lines += ["", "[dnwell]", f'ring = "{case["role"]}"', 'guard = "gnd"']
    with open(os.path.join(folder, name + ".toml"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def draw_split(case, name, folder):
    kind = case["kind"]
    drawing = Drawing(name, case["hierarchy"], SPLIT_BUSES)
    draw_split_stage(drawing, case)
    drawing.buses_across(SPLIT_BUS_RIGHT)
    drawing.write(os.path.join(folder, name + ".gds"))

    deep = kind != "split_stage_first"
    lines = [f'cell = "{name}"', f'kind = "{kind}"', "", "[nmos]",
             'device = "sky130_fd_pr__nfet_01v8_lvt"', f'body = "{"vla" if deep else "gnd"}"']
    if case["table"] if case["table"] is not None else deep:
        lines += ["", "[dnwell]", f'ring = "{case["role"]}"', 'guard = "gnd"']
        if case["sources"] is not None:
            lines.append(f'sources = {case["sources"]}')
        lines.append('device = "sky130_fd_pr__pfet_01v8_lvt"')
    with open(os.path.join(folder, name + ".toml"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def draw_split_stage(drawing, case):
    kind = case["kind"]
    deep = kind != "split_stage_first"
    if case["dnwell"] if case["dnwell"] is not None else deep:
        drawing.add("dnwell", SPLIT_DNWELL)

    # nmos, in their p-wells or on the substrate
    for (x, source, gate, drain), (tap_x, tap_y) in zip(SPLIT_NMOS, SPLIT_PTAPS):
        if case["nmos"]:
            drawing.mos(x, "n", source if deep else "gnd", gate, drain)
        if deep:
            net = case["vlb_tap"] if source == "vlb" else source
            drawing.tap(tap_x, tap_y, "p", net)
    drawing.tap(SUBSTRATE_TAP[0], SUBSTRATE_TAP[1], "p", SUBSTRATE_TAP[2])

    # ring, strip and the deep n-well's selectors
    if deep:
        draw_ring(drawing, case, SPLIT_DNWELL, SPLIT_PAD_X)
        drawing.add("nwell", STRIP)
        if case["extra_strip"]:
            drawing.add("nwell", EXTRA_STRIP)
        sources = case["selector_sources"]
        gates = ("vlb", "vla")
        for x, source, gate in list(zip(SELECTOR_X, sources, gates))[:case["selectors"]]:
            drawing.mos(x, "p", source, gate, "dnw")
        drawing.tap(STRIP_TAP_X, 6300, "n", case["selector_tap"])

    # pmos wells
    if kind == "plain_stage_last":
        drawing.add("nwell", PLAIN_WELL)
        for device in PLAIN_PMOS:
            drawing.mos(*device)
        drawing.tap(PLAIN_TAP_X, 6300, "n", "out")
    else:
        for number, (well, x, tap_x, node, other, output, net) in enumerate(HALVES):
            drawing.add("nwell", JOINED_WELL if case["joined_well"] else well)
            first = number == 0
            sources = case["half_a_sources"] if first else (node, output)
            main = (x, "p", output, other, node)
            if case["half_b_main_on_a"] and not first:
                main = (x, "p", output, node, other)
            devices = [main, (x + HALF_PITCH, "p", node, output, output)]
            if case["half_a_selectors"] or not first:
                devices += [(x + 2 * HALF_PITCH, "p", sources[0], output, net),
                            (x + 3 * HALF_PITCH, "p", sources[1], node, net)]
            for device in devices:
                drawing.mos(*device)
            drawing.tap(tap_x, 6300, "n", case["half_a_tap"] if first else net)
    if case["next_stage"]:
        drawing.add("nwell", NEXT_WELL)
        for device in NEXT_PMOS:
            drawing.mos(*device)
        drawing.tap(NEXT_TAP_X, 6300, "n", "vha2")
    if case["extra_main_well"]:
        drawing.add("nwell", EXTRA_WELL)
        drawing.mos(*EXTRA_PMOS)
        drawing.tap(EXTRA_TAP_X, 6300, "n", "vha")


def ladder_buses(stages):
    buses = ["gnd", "out"]
    for number in range(1, stages + 1):
        buses += [f"a{number}", f"b{number}"]
        if number > 1:
            buses.append(f"dnw{number}")
        if number < stages:
            buses += [f"h{number}a", f"h{number}b", f"nw{number}a", f"nw{number}b"]
    return buses


def ladder_names(number):
    # the halves of stage k are the lower rails of stage k+1, and unlisted names pass unchanged
    return {"a": f"a{number}", "b": f"b{number}", "dnw": f"dnw{number}",
            "nwa": f"nw{number}a", "nwb": f"nw{number}b",
            "vla": f"h{number - 1}a", "vlb": f"h{number - 1}b",
            "vha": f"h{number}a", "vhb": f"h{number}b"}


def draw_ladder(case, name, folder):
    stages = case["drawn"]
    drawing = Drawing(name, False, ladder_buses(stages))
    for number in range(1, stages + 1):
        if number == 1:
            kind = "split_stage_first"
        elif number == stages:
            kind = "plain_stage_last"
        else:
            kind = "split_stage_upper"
        stage = StageDrawing(drawing, f"{name}_stage{number}", ladder_names(number))
        changes = case["stage_changes"].get(number, {})
        draw_split_stage(stage, dict(SPLIT_DEFAULTS, kind=kind, **changes))
        drawing.cell.insert(db.CellInstArray(stage.cell.cell_index(),
                                             db.Trans(LADDER_PITCH * (number - 1), 0)))
    drawing.buses_across(LADDER_PITCH * (stages - 1) + SPLIT_BUS_RIGHT)
    drawing.write(os.path.join(folder, name + ".gds"))

    lines = [f'cell = "{name}"', 'kind = "aux_ladder"']
    if case["stages"] is not None:
        lines.append(f'stages = {case["stages"]}')
    if case["top_dnwell"]:
        lines += ["", "[dnwell]", 'ring = "dnw"', 'sources = ["vla", "vlb"]']
    upper = case["upper_table"] if case["upper_table"] is not None else stages >= 3
    tables = [("first", "split_stage_first", case["first_dnwell"], "dnw", '["vla", "vlb"]')]
    if upper:
        tables.append(("upper", case["upper_kind"], case["upper_dnwell"], case["upper_ring"],
                       '["vla", "vlb"]'))
    tables.append(("last", "plain_stage_last", case["last_dnwell"], case["last_ring"],
                   case["last_sources"]))
    for place, kind, dnwell, ring, sources in tables:
        lines += ["", f"[{place}]", f'kind = "{kind}"']
        if dnwell:
            lines += ["", f"[{place}.dnwell]", f'ring = "{ring}"', 'guard = "gnd"']
            if sources is not None:
                lines.append(f"sources = {sources}")
    with open(os.path.join(folder, name + ".toml"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    args = parser.parse_args()
    os.makedirs(args.folder, exist_ok=True)

    rows = []
    for name, changes, outcome, phrase in CASES:
        if changes.get("kind") == "aux_ladder":
            draw_ladder(dict(LADDER_DEFAULTS, **changes), name, args.folder)
        elif changes.get("kind") in SPLIT_KINDS:
            draw_split(dict(SPLIT_DEFAULTS, **changes), name, args.folder)
        else:
            draw(dict(DEFAULTS, **changes), name, args.folder)
        rows.append(f"{name}\t{outcome}\t{phrase}")
    with open(os.path.join(args.folder, "cases.tsv"), "w") as handle:
        handle.write("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
