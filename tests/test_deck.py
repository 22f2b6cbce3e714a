# ==============================================================================
# test_deck.py    Deck parameter reader
# ==============================================================================

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                "..", "tools"))

from lomeasure import deck  # noqa: E402


class NumberTest(unittest.TestCase):

    def test_suffixes(self):
        self.assertAlmostEqual(deck.number("2.5n"), 2.5e-9, delta=1e-21)
        self.assertAlmostEqual(deck.number("10MEG"), 1e7)
        self.assertAlmostEqual(deck.number("4.9G"), 4.9e9)
        self.assertAlmostEqual(deck.number("3m"), 3e-3)
        self.assertAlmostEqual(deck.number("1e-9"), 1e-9)
        self.assertAlmostEqual(deck.number("-40"), -40.0)

    def test_garbled_fails(self):
        for text in ("", "n5", "1.2.3", "5 ns", "abc"):
            with self.assertRaises(deck.DeckError):
                deck.number(text)


class ParamTest(unittest.TestCase):

    TEXT = """* title
.param t_en = 10n
.param slew = 5e6 t_ramp = {(1.0 - vsearch)/slew}
.param t_end = {t_en + t_ramp + 2*20n}
+ t_late = {t_end - 5n}
.param vsearch = 0.6
"""

    def test_expressions_in_any_order(self):
        values = deck.params(self.TEXT)
        self.assertAlmostEqual(values["t_ramp"], 80e-9, delta=1e-15)
        self.assertAlmostEqual(values["t_end"], 130e-9, delta=1e-15)
        self.assertAlmostEqual(values["t_late"], 125e-9, delta=1e-15)
        self.assertAlmostEqual(values["vsearch"], 0.6)

    def test_subtraction_order(self):
        values = deck.params(".param a = 3n b = 1n c = {a - b} d = {b - a}\n")
        self.assertAlmostEqual(values["c"], 2e-9, delta=1e-18)
        self.assertAlmostEqual(values["d"], -2e-9, delta=1e-18)

    def test_unknown_name_fails(self):
        with self.assertRaises(deck.DeckError):
            deck.params(".param a = {b + 1}\n")

    def test_call_is_refused(self):
        with self.assertRaises(deck.DeckError):
            deck.params(".param a = {sqrt(4)}\n")

    def test_missing_file_and_name_fail(self):
        with self.assertRaises(deck.DeckError):
            deck.read("/nonexistent/run.sp")
        with tempfile.NamedTemporaryFile("w", suffix=".sp") as handle:
            handle.write(".param a = 1\n")
            handle.flush()
            self.assertEqual(deck.read(handle.name, ["a"])["a"], 1.0)
            with self.assertRaises(deck.DeckError):
                deck.read(handle.name, ["a", "b"])


if __name__ == "__main__":
    unittest.main()
