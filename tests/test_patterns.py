import unittest

from reveille.patterns import (CHECKERBOARD_ORDER, INVERSE_ORDER, WORDS, address_word, checkerboard_cycles,
                               checkerboard_word, expected_reads)


class PatternTest(unittest.TestCase):
    def test_checkerboard_word(self):
        for address, word in [(0, 0x0), (1, 0xF), (4, 0xF), (5, 0x0), (2, 0x0), (6, 0xF), (7, 0x0), (33, 0xF), (63, 0x0)]:
            with self.subTest(address=address):
                self.assertEqual(checkerboard_word(address), word)
                self.assertEqual(checkerboard_word(address, inverse=True), word ^ 0xF)

    def test_address_word(self):
        for address, word in [(0b000000, 0x0), (0b001111, 0xF), (0b110000, 0x3), (0b111111, 0xC),
                              (0b100010, 0x0), (0b010000, 0x1), (0b001000, 0x8), (0b000100, 0x4)]:
            with self.subTest(address=f"{address:06b}"):
                self.assertEqual(address_word(address), word)

    def test_address_word_tells_single_bit_aliases_apart(self):
        for address in range(WORDS):
            for index in range(6):
                with self.subTest(address=address, bit=index):
                    self.assertNotEqual(address_word(address), address_word(address ^ (1 << index)))

    def test_read_orders_visit_every_word(self):
        self.assertEqual(sorted(CHECKERBOARD_ORDER), list(range(WORDS)))
        self.assertEqual(sorted(INVERSE_ORDER), list(range(WORDS)))

    def test_each_order_moves_q_from_reset(self):
        for name, order, inverse in [("checkerboard", CHECKERBOARD_ORDER, False), ("inverse", INVERSE_ORDER, True)]:
            previous = 0
            for address in order:
                word = checkerboard_word(address, inverse)
                with self.subTest(name, address=address):
                    self.assertNotEqual(word, previous)
                previous = word

    def test_every_read_moves_q(self):
        # Q resets to 0
        previous = 0
        for number, (cycle, word) in enumerate(expected_reads(checkerboard_cycles())):
            with self.subTest(read=number, cycle=cycle):
                self.assertNotEqual(word, previous)
            previous = word


if __name__ == "__main__":
    unittest.main()
