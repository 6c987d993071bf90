#!/usr/bin/env python3
"""Tests of the deck runner's TC-code stretches"""

import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import heron_bench as bench  # noqa: E402
import heron_measure as measure  # noqa: E402


class StretchTest(unittest.TestCase):
    def test_every_code_once(self):
        print("bench: TC-code stretches cover each code once", flush=True)
        codes = []
        for first, last, step in bench.TC_STRETCHES:
            self.assertIn(step, (1, -1))
            codes += list(range(first, last + step, step))
        self.assertEqual(sorted(codes), list(range(measure.CODES)))



class ParallelTest(unittest.TestCase):
    DECK = "Divider\nV1 a 0 {volts}\nR1 a b 1k\nR2 b 0 1k\n.control\nop\necho \"probe: $&v(b)\"\n{tail}.endc\n.end\n"

    def test_logs_and_echo(self):
        print("bench: two decks run side by side", flush=True)
        with tempfile.TemporaryDirectory() as work:
            decks = [(f"deck{volts}", self.DECK.format(volts=volts, tail="")) for volts in (2, 4)]
            outputs = bench.simulate_parallel(work, decks, ("probe:",))
            self.assertIn("probe: 1", outputs["deck2"])
            self.assertIn("probe: 2", outputs["deck4"])

    def test_one_failure_fails_the_set(self):
        print("bench: a failing deck fails the set", flush=True)
        with tempfile.TemporaryDirectory() as work:
            decks = [("good", self.DECK.format(volts=2, tail="")),
                     ("bad", self.DECK.format(volts=2, tail="quit 1\n"))]
            with self.assertRaises(bench.DeckError) as caught:
                bench.simulate_parallel(work, decks)
            self.assertIn("bad", str(caught.exception))
            self.assertNotIn("good", str(caught.exception))


if __name__ == "__main__":
    unittest.main()
