import unittest

from reveille import patterns, post, schedule


class ArrayReads(unittest.TestCase):
    def test_reads_follow_the_plan(self):
        found = post.array_reads()
        self.assertEqual([read.expected for read in found], [0x5, 0xA, 0x5, 0xA])
        self.assertEqual([read.previous for read in found], [0x0, 0x5, 0xA, 0x5])
        self.assertAlmostEqual(found[0].edge, schedule.array_start(2) + schedule.ARRAY_WLEN_ON)

    def test_every_bit_group_writes_both_values(self):
        for bit in range(4):
            written = {patterns.bit(cycle.data, bit) for cycle in patterns.ARRAY_CYCLES if cycle.write}
            self.assertEqual(written, {0, 1})

    def test_every_later_read_changes_every_output(self):
        for read in post.array_reads()[1:]:
            self.assertEqual(read.expected ^ read.previous, patterns.WORD_MASK)


if __name__ == "__main__":
    unittest.main()
