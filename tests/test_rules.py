# ==============================================================================
# test_rules.py    Tie distance and wide-metal spacing measures
# ==============================================================================

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "tools", "rules.py")
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# Each case writes a GDS with klayout.db in the kit's Python and runs the
# script on it; shapes are boxes in um on (layer, datatype).
WRITER = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for layer, datatype, x1, y1, x2, y2 in %r:
    index = layout.layer(layer, datatype)
    top.shapes(index).insert(db.Box(int(x1 * 1000), int(y1 * 1000),
                                    int(x2 * 1000), int(y2 * 1000)))
layout.write(sys.argv[1])
"""


def tie(x, y):
    return [(1, 0, x, y, x + 1, y + 1), (14, 0, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (6, 0, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def nplus(x, y):
    return [(1, 0, x, y, x + 1, y + 1)]


def run_rules(shapes):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "case.gds")
        subprocess.run([PYTHON, "-c", WRITER % (shapes,), path], check=True)
        result = subprocess.run([PYTHON, SCRIPT, path], capture_output=True,
                                text=True)
    counts = {}
    for line in result.stdout.splitlines():
        words = line.rsplit(None, 1)
        if len(words) == 2 and words[1].isdigit() and not line.startswith(" "):
            counts[words[0].strip()] = int(words[1])
    return result.returncode, counts


class RulesTest(unittest.TestCase):

    def test_tie_reach(self):
        code, counts = run_rules(tie(0, 0) + nplus(15, 0))
        self.assertEqual((code, counts["LU.b"]), (0, 0))
        code, counts = run_rules(tie(0, 0) + nplus(25, 0))
        self.assertEqual((code, counts["LU.b"]), (1, 1))

    def test_nplus_in_well_needs_no_tie(self):
        code, counts = run_rules(nplus(40, 0) + [(31, 0, 39, -1, 42, 2)])
        self.assertEqual(counts["LU.b"], 0)

    def test_metal1_beside_wide_line(self):
        rule = "Metal1 space 0.22 beside width > 0.30, run > 1"
        wide = [(8, 0, 0, 0, 1.0, 3.0)]
        code, counts = run_rules(wide + [(8, 0, 1.2, 0, 1.4, 3.0)])
        self.assertEqual((code, counts[rule]), (1, 1))
        code, counts = run_rules(wide + [(8, 0, 1.25, 0, 1.45, 3.0)])
        self.assertEqual((code, counts[rule]), (0, 0))
        # a short run is not held to the wide rule
        code, counts = run_rules(wide + [(8, 0, 1.2, 0, 1.4, 0.8)])
        self.assertEqual(counts[rule], 0)

    def test_narrow_lines_are_not_wide(self):
        rule = "Metal2 space 0.24 beside width > 0.39, run > 1"
        code, counts = run_rules([(10, 0, 0, 0, 0.3, 3.0), (10, 0, 0.52, 0, 0.82, 3.0)])
        self.assertEqual((code, counts[rule]), (0, 0))
        code, counts = run_rules([(10, 0, 0, 0, 0.5, 3.0), (10, 0, 0.72, 0, 1.02, 3.0)])
        self.assertEqual((code, counts[rule]), (1, 1))

    def test_wide_and_long_metal3(self):
        rule = "Metal3 space 0.60 beside width > 10.00, run > 10"
        lines = [(30, 0, 0, 0, 12, 12), (30, 0, 12.5, 0, 24.5, 12)]
        code, counts = run_rules(lines)
        self.assertEqual((code, counts[rule]), (1, 1))
        lines = [(30, 0, 0, 0, 12, 12), (30, 0, 12.7, 0, 24.7, 12)]
        code, counts = run_rules(lines)
        self.assertEqual((code, counts[rule]), (0, 0))

    def test_topmetal2_long_run(self):
        rule = "TopMetal2 space 5.00 beside width > 5.00, run > 50"
        lines = [(134, 0, 0, 0, 6, 60), (134, 0, 10, 0, 16, 60)]
        code, counts = run_rules(lines)
        self.assertEqual((code, counts[rule]), (1, 1))
        lines = [(134, 0, 0, 0, 6, 40), (134, 0, 10, 0, 16, 40)]
        code, counts = run_rules(lines)
        self.assertEqual(counts[rule], 0)

    def test_missing_gds_fails(self):
        result = subprocess.run([PYTHON, SCRIPT, "/nonexistent/case.gds"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_gds_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".gds") as handle:
            handle.write("not a layout\n")
            handle.flush()
            result = subprocess.run([PYTHON, SCRIPT, handle.name],
                                    capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
