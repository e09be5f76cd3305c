import os
import subprocess
import sys
import unittest

import numpy as np

from tests.test_device_stress import POINTS, ScratchFolder, write_raw

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
SCRIPT = os.path.join(ROOT, "benches", "study", "topology_wells.py")

# two stages of one NMOS and one PMOS each; stage 2's p-well is on ha in a deep n-well on dn
NETLIST = """\
* two-stage test ladder
.subckt st inp inn vl vh pw nw a b
xmn1 a b vl pw sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
xmp1 a b vh nw sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1
xc1 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends st

.subckt lad inp inn out gnd
x1 inp inn gnd ha gnd ha a1 b1 st
x2 inp inn ha out ha out a2 b2 st
xd dn gnd sky130_fd_pr__cap_mim_m3_1
+ W=30 L=30
.ends lad
"""

# every junction reverse-biased, every transistor pair at 0.25 V or less
QUIET = {"inp": 0.0, "inn": 0.0, "out": 1.0, "ha": 0.5, "dn": 2.0,
         "a1": 0.25, "b1": 0.25, "a2": 0.75, "b2": 0.75}


class TopologyWells(ScratchFolder):
    def setUp(self):
        super().setUp()
        self.write("cells.spice", NETLIST)

    def waves(self, **changes):
        nets = {net: np.full(POINTS, value) for net, value in QUIET.items()}
        for net, points in changes.items():
            for index, value in points.items():
                nets[net][index] = value
        return nets

    def run_script(self, nets=None, dnwell=("ha=dn",), cell="lad", netlist="cells.spice", drop=(), start=None):
        raw = os.path.join(self.folder, "run.raw")
        if nets is not None:
            write_raw(raw, nets, extracted=False, drop=drop)
        command = [sys.executable, SCRIPT, "--netlist", os.path.join(self.folder, netlist),
                   "--cell", cell, "--raw", raw]
        for pair in dnwell:
            command += ["--dnwell", pair]
        if start is not None:
            command.append(f"--from={start}")
        out = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
        figures = {}
        for line in out.stdout.splitlines():
            key, equals, value = line.partition(" = ")
            if equals:
                figures[key] = float(value)
        return out.returncode, figures, out.stdout, out.stderr

    def assertFigures(self, nets, start=None, **expected):
        code, figures, text, err = self.run_script(nets, start=start)
        self.assertEqual(code, 0, err)
        self.assertEqual(sorted(figures), ["diffusion_mv", "stress_mim_v", "stress_v", "well_mv"])
        for key, value in expected.items():
            self.assertAlmostEqual(figures[key], value, places=6, msg=key)
        return text

    def test_quiet_hand_values(self):
        # largest pair 0.25 V everywhere; dn - gnd = 2.0 V on xd; x1.xmn1's source sits
        # on its body at 0 V, so the worst diffusion is 0 mV forward
        text = self.assertFigures(self.waves(), stress_v=0.25, stress_mim_v=2.0, well_mv=0, diffusion_mv=0)
        # each well junction once: n-wells on ha and out, the p-well on ha, the deep n-well on dn
        self.assertIn("junction n-well xdut.ha to substrate: -500 mV", text)
        self.assertIn("junction n-well out to substrate: -1000 mV", text)
        self.assertIn("junction p-well xdut.ha to deep n-well xdut.dn: -1500 mV", text)
        self.assertIn("junction deep n-well xdut.dn to substrate: -2000 mV", text)
        self.assertEqual(text.count("\njunction "), 4)

    def test_pwell_above_deep_nwell(self):
        # ha at 2.3 V: p-well 0.3 V over dn; x2.xmn1 body ha over its drain a2 by 1.55 V;
        # x1.xmp1 from a1 (0.25 V) to ha (2.3 V) is 2.05 V
        text = self.assertFigures(self.waves(ha={2: 2.3}), well_mv=300, diffusion_mv=1550, stress_v=2.05)
        self.assertIn("worst well junction: p-well xdut.ha to deep n-well xdut.dn, 300 mV forward, at 2.000 ns", text)

    def test_nwell_below_substrate(self):
        # ha at -0.15 V: its n-well is 150 mV forward to the substrate, and x1.xmp1's drain
        # a1 (0.25 V) is 400 mV over its body
        self.assertFigures(self.waves(ha={3: -0.15}), well_mv=150, diffusion_mv=400)

    def test_deep_nwell_below_substrate(self):
        # dn at -0.07 V: 70 mV forward to the substrate, and the p-well on ha (0.5 V) is then
        # 570 mV over it, the worst
        text = self.assertFigures(self.waves(dn={1: -0.07}), well_mv=570, diffusion_mv=0)
        self.assertIn("junction deep n-well xdut.dn to substrate: 70 mV forward at most, at 1.000 ns", text)

    def test_deep_nwell_inside_an_instance(self):
        # the same ladder with x2's p-well in a deep n-well on net w inside x2, tied there to vh (out)
        self.write("inner.spice", NETLIST.replace("x2 inp inn ha out ha out a2 b2 st",
                                                   "x2 inp inn ha out ha out a2 b2 stw").replace(
            ".subckt lad inp", ".subckt stw inp inn vl vh pw nw a b\n"
            "xmn1 a b vl pw sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1\n"
            "xmp1 a b vh nw sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1\n"
            "xmw w vh vh w sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1\n"
            "xc1 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30\n.ends stw\n\n.subckt lad inp"))
        waves = self.waves(ha={2: 1.3})
        waves["x2.w"] = np.full(POINTS, 1.0)
        write_raw(os.path.join(self.folder, "run.raw"), waves, extracted=False)
        code, figures, text, err = self.run_script(None, netlist="inner.spice", dnwell=("ha=x2.w",))
        self.assertEqual(code, 0, err)
        self.assertIn("worst well junction: p-well xdut.ha to deep n-well xdut.x2.w, 300 mV forward", text)

    def test_garbled_inner_net(self):
        self.assertRefused("garbled", nets=self.waves(), dnwell=("ha=x2.",))

    def test_worst_of_two_wells_both_orders(self):
        # n-well on ha and n-well on out forward by 100 and 200 mV at different times, then swapped
        for low_ha, low_out, worst in ((-0.1, -0.2, "n-well out"), (-0.2, -0.1, "n-well xdut.ha")):
            text = self.assertFigures(self.waves(ha={2: low_ha}, out={3: low_out}), well_mv=200)
            self.assertIn(f"worst well junction: {worst} to substrate, 200 mV", text)

    def test_worst_of_two_diffusions_both_orders(self):
        # x1.xmn1's drain a1 below its body (gnd), x2.xmp1's drain a2 above its body (out)
        for a1, a2, worst, figure in ((-0.12, 1.3, "xdut.x2.xmp1 drain", 300),
                                      (-0.3, 1.12, "xdut.x1.xmn1 drain", 300)):
            text = self.assertFigures(self.waves(a1={2: a1}, a2={3: a2}), diffusion_mv=figure)
            self.assertIn(f"worst diffusion junction: {worst} to body", text)

    def test_window_leaves_out_earlier_points(self):
        # the n-well on ha 300 mV forward at 1 ns and 120 mV at 3 ns; from 2 ns only the second counts
        waves = self.waves(ha={1: -0.3, 3: -0.12})
        self.assertFigures(waves, well_mv=300)
        text = self.assertFigures(waves, start="2e-9", well_mv=120)
        self.assertIn("at 3.000 ns", text)
        # x1.xmp1's drain a1 over ha by 550 mV at 1 ns, 370 mV at 3 ns
        self.assertFigures(waves, start="2e-9", diffusion_mv=370)

    def test_window_from_the_last_point(self):
        self.assertFigures(self.waves(ha={4: -0.05}), start="4e-9", well_mv=50)

    def test_window_past_the_run(self):
        self.assertRefused("no point at or after", nets=self.waves(), start="5e-9")

    def test_garbled_window(self):
        for start in ("soon", "-1e-9", "nan"):
            self.assertRefused("--from", nets=self.waves(), start=start)

    def assertRefused(self, *words, **run):
        code, figures, text, err = self.run_script(**run)
        self.assertEqual(code, 1, text)
        self.assertEqual(figures, {})
        for word in words:
            self.assertIn(word, err)

    def test_missing_raw(self):
        self.assertRefused("run.raw", "cannot read")

    def test_net_missing_from_raw(self):
        self.assertRefused("xdut.dn", nets=self.waves(), drop=("dn",))

    def test_pwell_without_deep_nwell(self):
        self.assertRefused("p-well xdut.ha", "--dnwell", nets=self.waves(), dnwell=())

    def test_garbled_dnwell(self):
        self.assertRefused("not PWELL=DNWELL", nets=self.waves(), dnwell=("ha",))

    def test_dnwell_on_no_pwell(self):
        self.assertRefused("xdut.a1", "no p-well", nets=self.waves(), dnwell=("ha=dn", "a1=dn"))

    def test_dnwell_named_twice(self):
        self.assertRefused("twice", nets=self.waves(), dnwell=("ha=dn", "ha=out"))

    def test_unknown_cell(self):
        self.assertRefused("no .subckt nokit_ladder", nets=self.waves(), cell="nokit_ladder")

    def test_garbled_netlist(self):
        self.write("bad.spice", NETLIST.replace("W=1 L=1 nf=1\nxmp1", "W=1 L=1 nf=1 stray\nxmp1"))
        self.assertRefused("bad.spice", nets=self.waves(), netlist="bad.spice")

    def test_missing_netlist(self):
        self.assertRefused("none.spice", "cannot read", nets=self.waves(), netlist="none.spice")


if __name__ == "__main__":
    unittest.main()
