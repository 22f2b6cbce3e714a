# ==============================================================================
# test_results.py    README results table
# ==============================================================================

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                "..", "tools"))

import results  # noqa: E402

CONFIG = """
[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 40
unit = "dB"

[[spec]]
name = "noise"
figure = "amp.noise"
max = 3
"""

VALUES = """row,where,value,unit,netlist
gain,tt,45.5,dB,schematic
gain,ss_hot,41.25,dB,layout
"""


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class ResultsTest(unittest.TestCase):

    def test_known_table(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = results.rows_of(write(folder, "a.toml", CONFIG))
            values = results.values_of(write(folder, "v.csv", VALUES))
        lines = results.table(rows, values, ("tt", "ss_hot"))
        self.assertEqual(lines[2], "| gain | >= 40 | dB | 45.5 | 41.25 | layout, schematic |")
        self.assertEqual(lines[3], "| noise | <= 3 |  | not measured |  |  |")

    def test_sampled_row_reads_its_range_in_either_order(self):
        for first, second in (("2.5", "8.75"), ("8.75", "2.5")):
            text = ("row,where,value,unit,netlist\n"
                    "noise,\"tt, 3sigma of 20 samples\",%s,,schematic\n"
                    "noise,\"tt, 3sigma of 20 samples\",%s,,schematic\n" % (first, second))
            with tempfile.TemporaryDirectory() as folder:
                rows = results.rows_of(write(folder, "a.toml", CONFIG))
                values = results.values_of(write(folder, "v.csv", text))
            lines = results.table(rows, values, ("tt", "ss_hot"))
            self.assertEqual(lines[3], "| noise | <= 3 |  | 2.5 to 8.75 |  | schematic |")

    def test_every_sample_row_read_from_the_sample_logs(self):
        config = CONFIG + '\n[[spec]]\nname = "margin"\nfigure = "calmc.margin_pct"\nmin = 0\nsamples = 3\n'
        with tempfile.TemporaryDirectory() as folder:
            rows = results.rows_of(write(folder, "a.toml", config))
            for index, value in ((1, "22.5"), (2, "-3.25"), (3, "15")):
                sample = os.path.join(folder, "calmc", "tt_sample_%d" % index)
                os.makedirs(sample)
                write(sample, "command.log", "landed = 1\nmargin_pct = %s\n" % value)
            found = results.sample_values(folder, rows, ("tt", "ss_hot"))
            self.assertEqual(found[("margin", "tt")], ((-3.25, 22.5), "model"))
            self.assertNotIn(("margin", "ss_hot"), found)
            write(os.path.join(folder, "calmc", "tt_sample_2"), "command.log", "landed = 1\n")
            with self.assertRaises(results.ResultsError):
                results.sample_values(folder, rows, ("tt",))
            write(os.path.join(folder, "calmc", "tt_sample_2"), "command.log", "margin_pct = x1\n")
            with self.assertRaises(results.ResultsError):
                results.sample_values(folder, rows, ("tt",))

    def test_include_adds_rows(self):
        with tempfile.TemporaryDirectory() as folder:
            base = write(folder, "base.toml", CONFIG)
            top = write(folder, "top.toml", 'include = "%s"\n[[spec]]\nname = "own"\nfigure = "a.b"\nmin = 1\n' % base)
            self.assertEqual(list(results.rows_of(top)), ["gain", "noise", "own"])

    def test_readme_markers(self):
        with tempfile.TemporaryDirectory() as folder:
            readme = write(folder, "README.md", "a\n%s\nold\n%s\nb\n" % (results.BEGIN, results.END))
            results.write(readme, ["| x |"])
            self.assertEqual(open(readme).read(), "a\n%s\n| x |\n%s\nb\n" % (results.BEGIN, results.END))
            bad = write(folder, "BAD.md", "no markers\n")
            with self.assertRaises(results.ResultsError):
                results.write(bad, ["| x |"])

    def test_bad_inputs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(results.ResultsError):
                results.values_of(os.path.join(folder, "none.csv"))
            with self.assertRaises(results.ResultsError):
                results.values_of(write(folder, "g.csv", "row,where,value,netlist\ngain,tt,abc,x\n"))
            with self.assertRaises(results.ResultsError):
                results.values_of(write(folder, "h.csv", "a,b\n1,2\n"))
            with self.assertRaises(results.ResultsError):
                results.rows_of(write(folder, "bad.toml", "[[spec]\n"))


if __name__ == "__main__":
    unittest.main()
