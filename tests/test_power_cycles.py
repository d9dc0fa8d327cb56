import unittest

from reveille import patterns, state


class PowerCyclesTest(unittest.TestCase):
    def test_writes_store_the_inverse(self):
        writes = [(cycle.address, cycle.data) for cycle in state.power_cycles() if cycle.write]
        self.assertEqual(writes, [(0, 0xF), (3, 0x0), (5, 0xF), (6, 0x0), (8, 0xF), (11, 0x0)])
        for address, data in writes:
            self.assertEqual(data, patterns.checkerboard_word(address) ^ patterns.WORD_MASK)

    def test_reads_and_writes_alternate(self):
        cycles = state.power_cycles()
        self.assertEqual([cycle.write for cycle in cycles], [False, True] * (len(cycles) // 2))
        self.assertGreaterEqual(len(cycles), state.POWER_WARM_UP + state.POWER_MEASURED)

    def test_reads_toggle_q(self):
        reads = [cycle.data for cycle in state.power_cycles() if not cycle.write]
        self.assertEqual(reads, [0xF, 0x0] * 3)


if __name__ == "__main__":
    unittest.main()
