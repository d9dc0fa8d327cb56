import pathlib
import unittest

from reveille.capacitance import farads, main, mismatch, named, net_totals, read_capacitors, report, subcircuit
from reveille.waveform import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


def case_capacitors():
    return read_capacitors((CASES / "slice_pairs.spice").read_text().splitlines())


class CapacitanceTest(unittest.TestCase):
    def test_known_totals(self):
        capacitors = case_capacitors()
        for net, ground, coupling in [("BL", 3e-15, 2e-15), ("BLB", 2e-15, 2e-15), ("DL", 1.5e-15, 1.5e-15),
                                      ("XSENSE_XB", 0.6e-15, 1.5e-15)]:
            with self.subTest(net):
                found = net_totals(capacitors, net)
                self.assertAlmostEqual(found[0], ground, delta=1e-19)
                self.assertAlmostEqual(found[1], coupling, delta=1e-19)

    def test_one_subcircuit(self):
        lines = (CASES / "array_wiring.spice").read_text().splitlines()
        capacitors = read_capacitors(subcircuit(lines, "array"))
        self.assertEqual(len(capacitors), 5)
        self.assertAlmostEqual(sum(net_totals(capacitors, "SAE")), 13e-15, delta=1e-20)
        self.assertAlmostEqual(sum(net_totals(read_capacitors(subcircuit(lines, "SLICE")), "SAE")), 99e-15,
                               delta=1e-20)

    def test_subcircuit_missing_twice_or_open(self):
        lines = (CASES / "array_wiring.spice").read_text().splitlines()
        for text, name in [(lines, "column"), (lines + lines, "slice"), (lines[:-1], "slice")]:
            with self.subTest(name=name, lines=len(text)), self.assertRaises(MeasureError):
                subcircuit(text, name)

    def test_pair_mismatch(self):
        _, pairs = report(case_capacitors())
        shares = {pair: share for pair, share in pairs}
        self.assertAlmostEqual(shares[("BL", "BLB")], 1 / 4.5, places=6)
        self.assertAlmostEqual(shares[("DL", "DLB")], 0.0, places=9)
        self.assertAlmostEqual(shares[("XSENSE_XA", "XSENSE_XB")], 0.1 / 2.05, places=6)

    def test_mismatch_either_order(self):
        self.assertAlmostEqual(mismatch(5.0, 4.0), mismatch(4.0, 5.0))
        self.assertAlmostEqual(mismatch(5.0, 4.0), 1 / 4.5)

    def test_suffixes(self):
        self.assertAlmostEqual(farads("2f"), 2e-15)
        self.assertAlmostEqual(farads("1.5fF"), 1.5e-15)
        self.assertAlmostEqual(farads("0.4p"), 4e-13)
        self.assertAlmostEqual(farads("1.9559e-16"), 1.9559e-16)

    def test_garbled_value_fails(self):
        for text in ["abc", "1.2.3f", "-1f", "nan"]:
            with self.subTest(text), self.assertRaises(MeasureError):
                farads(text)

    def test_short_card_fails(self):
        with self.assertRaises(MeasureError):
            read_capacitors(["C0 BL 3f"])

    def test_netlist_without_capacitors_fails(self):
        with self.assertRaises(MeasureError):
            read_capacitors([".subckt slice BL VSS", "X0 BL VSS VSS VSS sky130_fd_pr__nfet_01v8", ".ends"])

    def test_missing_net_fails(self):
        capacitors = [(a, b, v) for a, b, v in case_capacitors() if "DLB" not in (a, b)]
        with self.assertRaises(MeasureError):
            report(capacitors)

    def test_unmatched_pair_exits_nonzero(self):
        self.assertEqual(main([str(CASES / "slice_pairs.spice")]), 1)

    def test_named_nets_in_the_order_given(self):
        rows = named(case_capacitors(), ["DL", "BL"])
        self.assertEqual([row[0] for row in rows], ["DL", "BL"])
        self.assertAlmostEqual(rows[1][1], 3e-15, delta=1e-19)
        self.assertAlmostEqual(rows[1][2], 2e-15, delta=1e-19)

    def test_named_net_without_capacitor_fails(self):
        with self.assertRaises(MeasureError):
            named(case_capacitors(), ["WL7"])
        self.assertEqual(main([str(CASES / "slice_pairs.spice"), "--nets", "WL7"]), 1)

    def test_missing_file_exits_nonzero(self):
        self.assertEqual(main([str(CASES / "no_such_netlist.spice")]), 1)


if __name__ == "__main__":
    unittest.main()
