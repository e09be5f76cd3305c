import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
SCRIPT = os.path.join(ROOT, "checks", "device_stress.py")
CASES = os.path.join(ROOT, "tests", "cases", "device_stress")

sys.path.insert(0, os.path.join(ROOT, "checks"))
import device_stress  # noqa: E402

NETLIST = """\
* lad2
.subckt lad2_first inp inn vh gnd
Xmn1 a b gnd gnd sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
Xca1 a inp sky130_fd_pr__cap_mim_m3_1
+ W=30 L=30
Xcb1 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends lad2_first

.subckt lad2_upper inp inn vl vh gnd
Xmp1 a b vh vh sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1
Xca1 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcb1 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends lad2_upper

.subckt lad2 inp inn out gnd
X1 inp inn n1 gnd lad2_first
X2 inp inn n1 out gnd lad2_upper
Xr_c1_1 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xr_c2_1 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
.ends lad2
"""

DESIGN = """\
cell = "lad2"
kind = "conv_ladder"
stages = 2

[nmos]
body = "vl"

[pmos]
body = "vh"

[dnwell]
ring = "vh"
"""

# every junction reverse-biased and every pair at 0.25 V or less, unless a case says otherwise
QUIET = {"inp": 0.0, "inn": 0.0, "out": 1.0, "n1": 0.5, "x1.a": 0.25, "x1.b": 0.25, "x2.a": 0.75, "x2.b": 0.75}
POINTS = 5


def spelled(net, extracted):
    if net in ("inp", "inn", "out"):
        return f"v({net})"
    if "." in net and extracted:
        return "v(xdut." + net.replace(".", "_") + ")"
    return f"v(xdut.{net})"


def write_raw(path, nets, extracted=True, drop=(), time=True):
    names = ["time"] if time else []
    columns = [np.arange(POINTS) * 1e-9] if time else []
    for net, value in nets.items():
        if net in drop:
            continue
        names.append(spelled(net, extracted))
        columns.append(np.broadcast_to(np.asarray(value, dtype=float), (POINTS,)))
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {POINTS}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header + ["Binary:"]) + "\n").encode())
        handle.write(np.column_stack(columns).astype("<f8").tobytes())


class ScratchFolder(unittest.TestCase):
    """A test case with a scratch folder of its own; it holds no tests."""

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def write(self, name, text):
        with open(os.path.join(self.folder, name), "w") as handle:
            handle.write(text)


class StressRun(ScratchFolder):
    """Runs the check on a netlist, a description and waveforms around QUIET; it holds no tests."""

    NETLIST = "lad2.spice"
    DESIGN = "lad2.toml"

    def waves(self, **changes):
        nets = dict(self.QUIET)
        for net, points in changes.items():
            net = net.replace("_", ".")
            base = np.full(POINTS, nets[net], dtype=float)
            if isinstance(points, dict):
                for index, value in points.items():
                    base[index] = value
            else:
                base[:] = points
            nets[net] = base
        return nets

    def run_script(self, nets=None, netlist=None, design=None, raw="run.raw", **options):
        if nets is not None:
            write_raw(os.path.join(self.folder, raw), nets, **options)
        out = subprocess.run([sys.executable, SCRIPT,
                              "--netlist", os.path.join(self.folder, netlist or self.NETLIST),
                              "--design", os.path.join(self.folder, design or self.DESIGN),
                              "--raw", os.path.join(self.folder, raw)],
                             capture_output=True, text=True, cwd=ROOT)
        figures = {}
        notes = []
        for line in out.stdout.splitlines():
            key, equals, value = line.partition(" = ")
            if equals:
                figures[key] = float(value)
            else:
                notes.append(line)
        return out.returncode, figures, notes, out.stderr

    def assertFigures(self, nets, netlist=None, design=None, **expected):
        code, figures, notes, err = self.run_script(nets, netlist=netlist, design=design)
        self.assertEqual(code, 0, err)
        self.assertEqual(sorted(figures), ["junction_mv", "stress_mim_v", "stress_v"])
        for key, value in expected.items():
            self.assertAlmostEqual(figures[key], value, places=9, msg=key)
        return notes

    def assertSpellingsAgree(self, nets, expected):
        """The raw file's nets spelled as signoff's extraction writes them and as in the schematic give the same."""
        results = []
        for extracted in (True, False):
            code, figures, notes, err = self.run_script(nets, extracted=extracted)
            self.assertEqual(code, 0, err)
            results.append((figures, notes))
        self.assertEqual(results[0], results[1])
        self.assertEqual(results[0][0], expected)

    def assertRefused(self, *words, **run):
        code, figures, notes, err = self.run_script(**run)
        self.assertEqual(code, 1, err)
        self.assertNotIn("stress_v", figures)
        self.assertEqual(figures, {})
        for word in words:
            self.assertIn(word, err)


class DeviceStress(StressRun):
    QUIET = QUIET

    def setUp(self):
        super().setUp()
        self.write("lad2.spice", NETLIST)
        self.write("lad2.toml", DESIGN)

    def test_hand_values(self):
        # mn1 on x1.a, x1.b, gnd, gnd: x1.a at 1.3 V puts 1.3 V from drain to source.
        # mp1 on x2.a, x2.b, out, out: x2.b at -0.2 V puts 1.2 V from gate to source.
        notes = self.assertFigures(self.waves(x1_a={2: 1.3}, x2_b={3: -0.2}), stress_v=1.3)
        self.assertIn("worst transistor pair: xdut.x1.xmn1 drain to source, at 2.000 ns", notes)
        # the worse device second
        notes = self.assertFigures(self.waves(x1_a={2: 1.2}, x2_b={3: -0.3}), stress_v=1.3)
        self.assertIn("worst transistor pair: xdut.x2.xmp1 gate to source, at 3.000 ns", notes)

    def test_mim_beside_transistors(self):
        # out at 2.3 V over the reservoir, every transistor pair at 1.1 V at most
        nets = self.waves(out=2.3, n1=1.15, x1_a=1.1, x1_b=0.0, x2_a=1.2, x2_b=1.2)
        notes = self.assertFigures(nets, stress_v=1.1, stress_mim_v=2.3, junction_mv=0.0)
        self.assertIn("worst MIM capacitor: xdut.xr_c1_1 top to bottom, at 0.000 ns", notes)

        # the bottom plate above the top: inp at 1.7 V under x1.a at 0.25 V
        notes = self.assertFigures(self.waves(inp={2: 1.7}), stress_mim_v=1.45)
        self.assertIn("worst MIM capacitor: xdut.x1.xca1 top to bottom, at 2.000 ns", notes)

    def test_reverse_bias_counts_as_zero(self):
        notes = self.assertFigures(self.waves(n1=0.8, out=1.6), junction_mv=0.0)
        self.assertTrue(any("least reverse bias 800 mV" in note for note in notes), notes)

    def test_pwell_above_deep_nwell(self):
        notes = self.assertFigures(self.waves(n1={2: 1.15}), junction_mv=150.0)
        self.assertIn("worst forward junction: p-well of x2 (vl, xdut.n1) to deep n-well (vh, out), "
                      "at 2.000 ns", notes)

    def test_worst_of_two_forward_junctions(self):
        # the n-well of x1 (n1 below gnd) against the p-well of x2 (n1 above out), each worse in turn
        notes = self.assertFigures(self.waves(n1={1: -0.3, 3: 1.1}), junction_mv=300.0)
        self.assertIn("worst forward junction: n-well of x1 (vh, xdut.n1) to substrate, at 1.000 ns", notes)
        notes = self.assertFigures(self.waves(n1={1: -0.1, 3: 1.3}), junction_mv=300.0)
        self.assertIn("worst forward junction: p-well of x2 (vl, xdut.n1) to deep n-well (vh, out), "
                      "at 3.000 ns", notes)

    def test_deep_nwell_below_substrate(self):
        # out 0.2 V below gnd and 0.1 V below n1: its wells lead the n-well of x1 and the p-well of x2
        notes = self.assertFigures(self.waves(out={4: -0.2}, n1={4: -0.1}), junction_mv=200.0)
        self.assertIn("worst forward junction: n-well of x2 (vh, out) to substrate, at 4.000 ns", notes)

    def test_extracted_and_schematic_spellings_agree(self):
        nets = self.waves(x1_a={2: 1.3}, n1={3: 1.2}, x2_b={1: 0.1})
        self.assertSpellingsAgree(nets, {"stress_v": 1.3, "stress_mim_v": 1.3, "junction_mv": 200.0})

    def test_missing_raw_file(self):
        self.assertRefused("nothing.raw", "cannot read", raw="nothing.raw")

    def test_raw_file_without_time(self):
        self.assertRefused("run.raw", "no time vector", nets=self.waves(), time=False)

    def test_missing_netlist(self):
        self.assertRefused("nothing.spice", "cannot read", nets=self.waves(), netlist="nothing.spice")

    def test_garbled_netlist_lines(self):
        device = "Xmn1 a b gnd gnd sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1"
        stage = "X2 inp inn n1 out gnd lad2_upper"
        for old, new, reason in ((device, device.replace("L=1", "L==1"), "is not key=value"),
                                 (device, device.replace("gnd gnd", "gnd"), "has 3 nets"),
                                 (device, device + " extra", "follows the parameters"),
                                 (device, device.replace("nfet_01v8_lvt", "nfet_g5v0d10v5"), "is no subcircuit"),
                                 (device, "Rmn1 a gnd 1k", "cannot parse"),
                                 (stage, stage.replace("out ", ""), "has 4 nets"),
                                 ("* lad2", "+ W=1", "no line before it")):
            with self.subTest(line=new):
                self.write("bad.spice", NETLIST.replace(old, new))
                self.assertRefused("bad.spice", reason, nets=self.waves(), netlist="bad.spice")

    def test_unclosed_subcircuit(self):
        self.write("open.spice", NETLIST.replace(".ends lad2\n", ""))
        self.assertRefused("open.spice", "has no .ends", nets=self.waves(), netlist="open.spice")

    def test_net_missing_from_raw_file(self):
        self.assertRefused("run.raw", "xdut.x2.b", nets=self.waves(), drop=("x2.b",))

    def test_design_of_another_kind(self):
        self.write("stage.toml", DESIGN.replace("conv_ladder", "conv_stage"))
        self.assertRefused("stage.toml", "conv_stage", nets=self.waves(), design="stage.toml")

    def test_design_without_ring(self):
        self.write("noring.toml", DESIGN.replace('[dnwell]\nring = "vh"\n', ""))
        self.assertRefused("noring.toml", "[dnwell] names no ring net", nets=self.waves(), design="noring.toml")

    def test_stage_count_against_netlist(self):
        self.write("three.toml", DESIGN.replace("stages = 2", "stages = 3"))
        self.assertRefused("lad2.spice", "not x1 to x3", nets=self.waves(), design="three.toml")


AUX_QUIET = {"inp": 0.0, "inn": 0.0, "out": 1.5, "h1a": 0.5, "h1b": 0.5, "h2a": 1.0, "h2b": 1.0,
             "x1.a": 0.25, "x1.b": 0.25, "x1.nwa": 0.5, "x1.nwb": 0.5,
             "x2.a": 0.75, "x2.b": 0.75, "x2.nwa": 1.0, "x2.nwb": 1.0, "x2.dnw": 0.8,
             "x3.a": 1.25, "x3.b": 1.25, "x3.dnw": 1.35}

AUX3_JUNCTIONS = [
    "n-well of x1 (nwa, xdut.x1.nwa) to substrate",
    "n-well of x1 (nwb, xdut.x1.nwb) to substrate",
    "n-well of x2 (nwa, xdut.x2.nwa) to substrate",
    "n-well of x2 (nwb, xdut.x2.nwb) to substrate",
    "p-well of x2 (vla, xdut.h1a) to deep n-well (dnw, xdut.x2.dnw)",
    "p-well of x2 (vlb, xdut.h1b) to deep n-well (dnw, xdut.x2.dnw)",
    "deep n-well of x2 (dnw, xdut.x2.dnw) to substrate",
    "n-well of x3 (out, out) to substrate",
    "p-well of x3 (vla, xdut.h2a) to deep n-well (dnw, xdut.x3.dnw)",
    "p-well of x3 (vlb, xdut.h2b) to deep n-well (dnw, xdut.x3.dnw)",
    "deep n-well of x3 (dnw, xdut.x3.dnw) to substrate",
]


def case_text(name, *edits):
    with open(os.path.join(CASES, name)) as handle:
        text = handle.read()
    for old, new in edits:
        if old not in text:
            raise ValueError(f"{old!r} is not in {name}")
        text = text.replace(old, new)
    return text


def without_tables(text, name):
    # drops [name] and every [name.*] table with its keys
    kept = []
    dropping = False
    for line in text.splitlines(keepends=True):
        if line.startswith("["):
            table = line.strip()[1:-1]
            dropping = table == name or table.startswith(name + ".")
        if not dropping:
            kept.append(line)
    return "".join(kept)


def edit_subcircuit(text, name, old, new):
    start = text.index(f".subckt {name} ")
    end = text.index(f".ends {name}", start)
    block = text[start:end]
    if old not in block:
        raise ValueError(f"{old!r} is not in .subckt {name}")
    return text[:start] + block.replace(old, new) + text[end:]


class AuxLadder(StressRun):
    QUIET = AUX_QUIET
    NETLIST = os.path.join(CASES, "aux3.spice")
    DESIGN = os.path.join(CASES, "aux3.toml")

    def test_junctions_of_built_ccdd_aux3(self):
        netlist = os.path.join(ROOT, "build", "netlists", "ccdd_aux3.spice")
        design = os.path.join(ROOT, "designs", "ccdd_aux3.toml")
        subcircuits = device_stress.read_netlist(netlist)
        description = device_stress.read_description(design)
        found = device_stress.junctions(subcircuits, description, netlist, design)
        self.assertEqual(len(found), 11)
        self.assertEqual([label for label, _, _ in found], AUX3_JUNCTIONS)

    def test_junction_counts_of_built_aux_ladders(self):
        for stages, count in ((2, 6), (4, 16)):
            with self.subTest(stages=stages):
                netlist = os.path.join(ROOT, "build", "netlists", f"ccdd_aux{stages}.spice")
                design = os.path.join(ROOT, "designs", f"ccdd_aux{stages}.toml")
                found = device_stress.junctions(device_stress.read_netlist(netlist),
                                                device_stress.read_description(design), netlist, design)
                self.assertEqual(len(found), count)

    def test_built_ccdd_aux3_on_the_saved_nets(self):
        netlist = os.path.join(ROOT, "build", "netlists", "ccdd_aux3.spice")
        design = os.path.join(ROOT, "designs", "ccdd_aux3.toml")
        notes = self.assertFigures(self.waves(), netlist=netlist, design=design, junction_mv=0.0)
        self.assertTrue(any("least reverse bias 300 mV" in note for note in notes), notes)
        notes = self.assertFigures(self.waves(x3_dnw={2: 0.9}), netlist=netlist, design=design, junction_mv=100.0)
        self.assertIn("worst forward junction: p-well of x3 (vla, xdut.h2a) to deep n-well (dnw, xdut.x3.dnw), "
                      "at 2.000 ns", notes)

    def test_quiet_waves(self):
        # the ring of x3 at 1.35 V over its p-wells at 1.0 V, the reservoir at 1.5 V
        notes = self.assertFigures(self.waves(), stress_v=0.35, stress_mim_v=1.5, junction_mv=0.0)
        self.assertIn("worst transistor pair: xdut.x3.xsd1 drain to gate, at 0.000 ns", notes)
        self.assertTrue(any("least reverse bias 300 mV, p-well of x2 (vla, xdut.h1a)" in note for note in notes),
                        notes)

    def test_split_nwell_under_substrate(self):
        for net, volts, label in (
                ("x1.nwa", -0.11, "n-well of x1 (nwa, xdut.x1.nwa) to substrate"),
                ("x1.nwb", -0.12, "n-well of x1 (nwb, xdut.x1.nwb) to substrate"),
                ("x2.nwa", -0.13, "n-well of x2 (nwa, xdut.x2.nwa) to substrate"),
                ("x2.nwb", -0.14, "n-well of x2 (nwb, xdut.x2.nwb) to substrate")):
            with self.subTest(net=net):
                notes = self.assertFigures(self.waves(**{net: {2: volts}}), junction_mv=-1e3 * volts)
                self.assertIn(f"worst forward junction: {label}, at 2.000 ns", notes)

    def test_deep_nwell_under_substrate(self):
        # both p-wells pulled under the ring first, so that the ring alone is forward
        notes = self.assertFigures(self.waves(h1a={3: -0.3}, h1b={3: -0.3}, x2_dnw={3: -0.07}), junction_mv=70.0)
        self.assertIn("worst forward junction: deep n-well of x2 (dnw, xdut.x2.dnw) to substrate, at 3.000 ns", notes)
        notes = self.assertFigures(self.waves(h2a={1: -0.3}, h2b={1: -0.3}, x3_dnw={1: -0.09}), junction_mv=90.0)
        self.assertIn("worst forward junction: deep n-well of x3 (dnw, xdut.x3.dnw) to substrate, at 1.000 ns", notes)

    def test_pwells_over_deep_nwell(self):
        # net, sample and volts raised, stage, p-well and junction in mV
        for net, sample, volts, stage, pwell, junction in (("h1a", 4, 0.93, "x2", "vla", 130.0),
                                                           ("h2a", 2, 1.5, "x3", "vla", 150.0),
                                                           ("h1b", 4, 0.91, "x2", "vlb", 110.0),
                                                           ("h2b", 2, 1.52, "x3", "vlb", 170.0)):
            with self.subTest(net=net):
                notes = self.assertFigures(self.waves(**{net: {sample: volts}}), junction_mv=junction)
                self.assertIn(f"worst forward junction: p-well of {stage} ({pwell}, xdut.{net}) to deep n-well "
                              f"(dnw, xdut.{stage}.dnw), at {sample}.000 ns", notes)

    def test_last_nwell_under_substrate(self):
        notes = self.assertFigures(self.waves(out={1: -0.06}), junction_mv=60.0)
        self.assertIn("worst forward junction: n-well of x3 (out, out) to substrate, at 1.000 ns", notes)

    def test_worst_of_two_forward_junctions(self):
        # a split n-well of x1 under gnd against the vlb p-well of x3 over its ring, each worse in turn
        notes = self.assertFigures(self.waves(x1_nwa={1: -0.3}, h2b={3: 1.55}), junction_mv=300.0)
        self.assertIn("worst forward junction: n-well of x1 (nwa, xdut.x1.nwa) to substrate, at 1.000 ns", notes)
        notes = self.assertFigures(self.waves(x1_nwa={1: -0.2}, h2b={3: 1.65}), junction_mv=300.0)
        self.assertIn("worst forward junction: p-well of x3 (vlb, xdut.h2b) to deep n-well (dnw, xdut.x3.dnw), "
                      "at 3.000 ns", notes)

    def test_just_past_zero(self):
        notes = self.assertFigures(self.waves(x1_nwa=0.001), junction_mv=0.0)
        self.assertIn("no junction forward-biased; least reverse bias 1 mV, n-well of x1 (nwa, xdut.x1.nwa) "
                      "to substrate, at 0.000 ns", notes)
        notes = self.assertFigures(self.waves(x1_nwa=-0.001), junction_mv=1.0)
        self.assertIn("worst forward junction: n-well of x1 (nwa, xdut.x1.nwa) to substrate, at 0.000 ns", notes)
        notes = self.assertFigures(self.waves(h2a=1.349), junction_mv=0.0)
        self.assertTrue(any("least reverse bias 1 mV, p-well of x3 (vla" in note for note in notes), notes)
        self.assertFigures(self.waves(h2a=1.351), junction_mv=1.0)

    def test_extracted_and_schematic_spellings_agree(self):
        # x3.a at 2.5 V is 1.5 V over the source of mn1 (h2a) and 2.5 V over inp
        nets = self.waves(x2_dnw={2: 0.4}, x3_a={3: 2.5})
        self.assertSpellingsAgree(nets, {"stress_v": 1.5, "stress_mim_v": 2.5, "junction_mv": 100.0})

    def test_net_missing_from_raw_file(self):
        for net in ("x2.dnw", "x1.nwb", "x3.dnw", "h2b"):
            with self.subTest(net=net):
                self.assertRefused("run.raw", f"xdut.{net}", nets=self.waves(), drop=(net,))

    def test_garbled_raw_file(self):
        write_raw(os.path.join(self.folder, "run.raw"), self.waves())
        with open(os.path.join(self.folder, "run.raw"), "rb") as handle:
            data = handle.read()
        with open(os.path.join(self.folder, "short.raw"), "wb") as handle:
            handle.write(data[:-8])
        self.assertRefused("short.raw", "bytes of data", raw="short.raw")
        with open(os.path.join(self.folder, "count.raw"), "wb") as handle:
            handle.write(data.replace(b"No. Points: ", b"No. Points: x", 1))
        self.assertRefused("count.raw", "No. Points: not a whole number", raw="count.raw")

    def test_stage_count_against_netlist(self):
        for stages in (2, 4):
            with self.subTest(stages=stages):
                self.write("count.toml", case_text("aux3.toml", ("stages = 3", f"stages = {stages}")))
                self.assertRefused("aux3.spice", f"not x1 to x{stages}", "count.toml",
                                   nets=self.waves(), design="count.toml")

    def test_description_without_stage_table(self):
        for table, stages in (("upper", 3), ("first", 3), ("last", 3), ("last", 2)):
            with self.subTest(table=table, stages=stages):
                text = without_tables(case_text("aux3.toml", ("stages = 3", f"stages = {stages}")), table)
                self.write("short.toml", text)
                self.assertRefused("short.toml", f"no [{table}] table", nets=self.waves(), design="short.toml")

    def test_description_of_one_stage(self):
        self.write("one.toml", case_text("aux3.toml", ("stages = 3", "stages = 1")))
        self.assertRefused("one.toml", "stages = 1", nets=self.waves(), design="one.toml")

    def test_description_without_named_net(self):
        text = case_text("aux3.toml")
        for table, key in (("upper.dnwell", "ring"), ("last.dnwell", "ring"), ("first.pmos", "body"),
                           ("upper.nmos", "body"), ("last.pmos", "body")):
            with self.subTest(table=table):
                self.write("bare.toml", without_tables(text, table))
                self.assertRefused("bare.toml", f"[{table}] names no {key} net", nets=self.waves(), design="bare.toml")

    def test_description_with_wrong_stage_kind(self):
        text = case_text("aux3.toml", ('kind = "plain_stage_last"', 'kind = "split_stage_upper"'))
        self.write("kind.toml", text)
        self.assertRefused("kind.toml", "[last] kind is 'split_stage_upper', not plain_stage_last",
                           nets=self.waves(), design="kind.toml")

    def test_first_stage_with_deep_nwell(self):
        text = case_text("aux3.toml", ('[upper]\n', '[first.dnwell]\nring = "dnw"\n\n[upper]\n'))
        self.write("first.toml", text)
        self.assertRefused("first.toml", "[first.dnwell] is given", nets=self.waves(), design="first.toml")

    def test_unknown_kind(self):
        self.write("stage.toml", case_text("aux3.toml", ('kind = "aux_ladder"', 'kind = "aux_stage"')))
        self.assertRefused("stage.toml", "'aux_stage'", nets=self.waves(), design="stage.toml")

    def test_netlist_without_deep_nwell(self):
        text = case_text("aux3.spice")
        for name in ("aux3_upper", "aux3_last"):
            with self.subTest(stage=name):
                edited = edit_subcircuit(text, name, "Xsd1 dnw vlb vla dnw sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1\n"
                                         "Xsd2 dnw vla vlb dnw sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1\n", "")
                self.write("bare.spice", edited)
                self.assertRefused("bare.spice", f"({name}) has no port or net dnw, the [", "dnwell] ring",
                                   nets=self.waves(), netlist="bare.spice")

    def test_netlist_without_named_body(self):
        text = case_text("aux3.spice")
        for name, old, new, reason in (
                ("aux3_first", "nwa", "nwc", "has no port or net nwa, the [first.pmos] body"),
                ("aux3_last", " out sky130_fd_pr__pfet", " dnw sky130_fd_pr__pfet",
                 "has no PMOS with its body on out, the [last.pmos] body"),
                ("aux3_upper", "Xmn1 a b vla vla", "Xmn1 a b vla vlb", "has no NMOS with its body on vla")):
            with self.subTest(stage=name, edit=new):
                self.write("body.spice", edit_subcircuit(text, name, old, new))
                self.assertRefused("body.spice", reason, nets=self.waves(), netlist="body.spice")

    def test_stage_wells_against_stage_kind(self):
        text = case_text("aux3.spice")
        for name, old, new, reason in (
                ("aux3_upper", "Xmn2 b a vlb vlb", "Xmn2 b a vlb gnd", "has 2 isolated p-wells"),
                ("aux3_first", "Xmn2 b a gnd gnd", "Xmn2 b a gnd vhb", "has no isolated p-wells"),
                ("aux3_upper", "nwb", "nwa", "has 2 n-wells"),
                ("aux3_last", "Xpa2 out out b out", "Xpa2 out out b b", "has 1 n-well")):
            with self.subTest(stage=name, edit=new):
                self.write("wells.spice", edit_subcircuit(text, name, old, new))
                self.assertRefused("wells.spice", f"({name})", reason, nets=self.waves(), netlist="wells.spice")

    def test_stage_holding_an_instance(self):
        text = edit_subcircuit(case_text("aux3.spice"), "aux3_last", "Xcb1 b inn",
                               "Xdeep inp inn h1a h1b gnd aux3_first\nXcb1 b inn")
        self.write("deep.spice", text)
        self.assertRefused("deep.spice", "(aux3_last) holds instance xdeep", nets=self.waves(), netlist="deep.spice")

    def test_missing_and_garbled_files(self):
        self.assertRefused("nothing.toml", "cannot read", nets=self.waves(), design="nothing.toml")
        self.assertRefused("nothing.spice", "cannot read", nets=self.waves(), netlist="nothing.spice")
        self.write("garbled.toml", case_text("aux3.toml", ('[upper.dnwell]', '[upper.dnwell')))
        self.assertRefused("garbled.toml", "cannot parse", nets=self.waves(), design="garbled.toml")
        self.write("garbled.spice", case_text("aux3.spice", (".ends aux3_upper", ".ends aux3_first")))
        self.assertRefused("garbled.spice", "closes no open .subckt", nets=self.waves(), netlist="garbled.spice")


if __name__ == "__main__":
    unittest.main()
