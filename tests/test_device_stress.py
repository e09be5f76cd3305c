import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
SCRIPT = os.path.join(ROOT, "checks", "device_stress.py")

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


class DeviceStress(ScratchFolder):
    def setUp(self):
        super().setUp()
        self.write("lad2.spice", NETLIST)
        self.write("lad2.toml", DESIGN)

    def waves(self, **changes):
        nets = dict(QUIET)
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

    def run_script(self, nets=None, netlist="lad2.spice", design="lad2.toml", raw="run.raw", **options):
        if nets is not None:
            write_raw(os.path.join(self.folder, raw), nets, **options)
        out = subprocess.run([sys.executable, SCRIPT,
                              "--netlist", os.path.join(self.folder, netlist),
                              "--design", os.path.join(self.folder, design),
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

    def assertFigures(self, nets, **expected):
        code, figures, notes, err = self.run_script(nets)
        self.assertEqual(code, 0, err)
        self.assertEqual(sorted(figures), ["junction_mv", "stress_mim_v", "stress_v"])
        for key, value in expected.items():
            self.assertAlmostEqual(figures[key], value, places=9, msg=key)
        return notes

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
        results = []
        for extracted in (True, False):
            code, figures, notes, err = self.run_script(nets, extracted=extracted)
            self.assertEqual(code, 0, err)
            results.append((figures, notes))
        self.assertEqual(results[0], results[1])
        self.assertEqual(results[0][0], {"stress_v": 1.3, "stress_mim_v": 1.3, "junction_mv": 200.0})

    def assertRefused(self, *words, **run):
        code, figures, notes, err = self.run_script(**run)
        self.assertEqual(code, 1, err)
        self.assertNotIn("stress_v", figures)
        self.assertEqual(figures, {})
        for word in words:
            self.assertIn(word, err)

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


if __name__ == "__main__":
    unittest.main()
