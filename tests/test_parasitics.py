import unittest

from reveille import parasitics
from reveille.parasitics import NetlistError

NETLIST = """* block
.subckt block A B C VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 A B 0.005f
C1 A C 2e-16
C2 B VSS 1e-15
C3 C
+ VSS 3e-15
.ends block
"""


def capacitors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            found[(words[1], words[2])] = found.get((words[1], words[2]), 0.0) + float(words[3])
    return found


FINGERS = """* fingers
.subckt driver IN OUT VDD VSS
X0 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.2 ps=2.0 w=0.5 l=0.15
X1 VDD IN OUT VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.2 as=0.1 ps=1.4 w=0.5 l=0.15
X2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.5 l=0.15
X3 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
C0 OUT VSS 1f
.ends driver
"""


def transistors(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


class MergeFingers(unittest.TestCase):
    def test_parallel_fingers_merge_either_way_round(self):
        text, found = parasitics.reduce(FINGERS)
        self.assertEqual((found.transistors, found.instances), (4, 3))
        merged = [words for words in transistors(text) if words[5].endswith("pfet_01v8")]
        self.assertEqual(len(merged), 1)
        params = dict(word.split("=") for word in merged[0][6:])
        self.assertEqual((params["m"], params["mult"], params["w"]), ("2", "2", "0.5"))
        # X1 runs from VDD to OUT, so its source junction is X0's drain side
        drain, source = ("ad", "as") if merged[0][1] == "OUT" else ("as", "ad")
        self.assertAlmostEqual(float(params[drain]), (0.1 + 0.1) / 2)
        self.assertAlmostEqual(float(params[source]), (0.2 + 0.3) / 2)

    def test_other_width_stays_apart(self):
        text, _ = parasitics.reduce(FINGERS)
        nfets = [words for words in transistors(text) if words[5].endswith("nfet_01v8")]
        self.assertEqual(len(nfets), 2)
        self.assertFalse([words for words in nfets if any(word.startswith("m=") for word in words)])

    def test_existing_multiplier_fails(self):
        with self.assertRaises(NetlistError):
            parasitics.reduce(FINGERS.replace("w=0.42", "w=0.42 m=2"))

    def test_missing_junction_fails(self):
        with self.assertRaises(NetlistError):
            parasitics.reduce(FINGERS.replace(" ad=0.3", ""))


class Reduce(unittest.TestCase):
    def test_small_coupling_goes_to_ground_at_both_nets(self):
        text, found = parasitics.reduce(NETLIST)
        kept, grounded, before, after = found.kept, found.grounded, found.before, found.after
        found = capacitors(text)
        self.assertEqual((kept, grounded), (1, 1))
        self.assertAlmostEqual(found[("A", "C")], 2e-16)
        self.assertAlmostEqual(found[("A", "VSS")], 0.005e-15)
        self.assertAlmostEqual(found[("B", "VSS")], 1.005e-15)
        self.assertAlmostEqual(found[("C", "VSS")], 3e-15)
        self.assertNotIn(("A", "B"), found)
        self.assertAlmostEqual(before, 4.205e-15)
        self.assertAlmostEqual(after, 4.21e-15)

    def test_threshold_keeps_couplings_at_or_above_it(self):
        text, found = parasitics.reduce(NETLIST, threshold=0.001e-15)
        kept, grounded = found.kept, found.grounded
        self.assertEqual((kept, grounded), (2, 0))
        self.assertAlmostEqual(capacitors(text)[("A", "B")], 0.005e-15)

    def test_devices_and_subcircuit_lines_stay_in_order(self):
        text, _ = parasitics.reduce(NETLIST)
        lines = text.splitlines()
        self.assertEqual(lines[1], ".subckt block A B C VSS")
        self.assertTrue(lines[2].startswith("X0 A B VSS VSS"))
        self.assertEqual(lines[-1], ".ends block")

    def test_garbled_value_fails(self):
        with self.assertRaises(NetlistError):
            parasitics.reduce(NETLIST.replace("2e-16", "two"))

    def test_negative_value_fails(self):
        with self.assertRaises(NetlistError):
            parasitics.reduce(NETLIST.replace("2e-16", "-2e-16"))

    def test_netlist_without_capacitors_fails(self):
        with self.assertRaises(NetlistError):
            parasitics.reduce(".subckt block A VSS\n.ends block\n")

    def test_missing_file_fails(self):
        self.assertEqual(parasitics.main(["/nonexistent/array.spice", "/tmp/out.spice"]), 1)


if __name__ == "__main__":
    unittest.main()
