import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
sys.path.insert(0, os.path.join(ROOT, "benches", "study"))
import drive_drop  # noqa: E402
import netlist_edit  # noqa: E402


class ResistorMesh(unittest.TestCase):
    def test_series(self):
        mesh = [("inp", "m", 10.0), ("m", "plate", 20.0)]
        self.assertAlmostEqual(drive_drop.effective_resistance(mesh, "inp", ["plate"]), 30.0)

    def test_parallel(self):
        mesh = [("inp", "plate", 10.0), ("inp", "plate", 10.0), ("inp", "plate", 5.0)]
        self.assertAlmostEqual(drive_drop.effective_resistance(mesh, "inp", ["plate"]), 2.5)

    def test_plates_tied(self):
        mesh = [("inp", "first", 10.0), ("inp", "second", 30.0), ("first", "second", 1000.0)]
        self.assertAlmostEqual(drive_drop.effective_resistance(mesh, "inp", ["first", "second"]), 7.5)

    def test_bridge(self):
        # the balanced bridge carries nothing through its middle resistor
        mesh = [("inp", "a", 10.0), ("inp", "b", 20.0), ("a", "c", 30.0), ("b", "c", 60.0), ("a", "b", 7.0)]
        self.assertAlmostEqual(drive_drop.effective_resistance(mesh, "inp", ["c"]), 40 * 80 / 120)

    def test_transfer(self):
        mesh = [("inp", "m", 10.0), ("m", "first", 20.0), ("m", "second", 40.0)]
        transfer = drive_drop.transfer_matrix(mesh, "inp", ["first", "second"])
        np.testing.assert_allclose(transfer, [[30.0, 10.0], [10.0, 50.0]])

    def test_detached_node(self):
        mesh = [("inp", "m", 10.0), ("far", "plate", 20.0)]
        with self.assertRaises(drive_drop.Refused):
            drive_drop.transfer_matrix(mesh, "inp", ["plate"])

    def test_port_off_mesh(self):
        with self.assertRaises(drive_drop.Refused):
            drive_drop.transfer_matrix([("m", "plate", 10.0)], "inp", ["plate"])


class LineDrop(unittest.TestCase):
    def test_one_pump_behind_a_resistor(self):
        # 1 kOhm to one 1 pF plate whose top stays at 0 V, driven at 0.5 V: x = omega R C
        with tempfile.TemporaryDirectory() as scratch:
            path = os.path.join(scratch, "cells.spice")
            with open(path, "w") as handle:
                handle.write("R1 inp inp__t1 1000\nX1 x1_a inp__t1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n")
            netlist = netlist_edit.read_netlist(path)
        period, amplitude, points = 80e-9, 0.5, 200
        time = np.arange(20 * points) * (period / points)
        omega = 2 * math.pi / period
        x = omega * 1000 * 1e-12
        drive = amplitude * np.sin(omega * time)
        current = amplitude * omega * 1e-12 / math.hypot(1, x) * np.sin(omega * time + math.pi / 2 - math.atan(x))
        waves = {"time": time, "v(inp)": drive, "i(vmp)": current, "v(xdut.x1_a)": np.zeros_like(time)}
        result = drive_drop.line_drop(netlist, waves, "inp", 1e-12 / 900, 0.0, period, [1])
        row = result["stages"][(1, "pump")]
        self.assertAlmostEqual(row["resistance"], 1000.0)
        self.assertLess(result["reconstruction"], 1e-3)
        self.assertAlmostEqual(row["resistive"] / (amplitude * x * x / (1 + x * x)), 1.0, places=3)
        # the grid of 1.8 degrees misses the shifted peak of the plate by up to 0.1 mV
        self.assertAlmostEqual(row["lost_pp"], amplitude * (1 - 1 / math.hypot(1, x)), delta=0.1e-3)


if __name__ == "__main__":
    unittest.main()
