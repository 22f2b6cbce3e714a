# ==============================================================================
# test_spice.py    Rows and errors of batch ngspice runs
# ==============================================================================

import os
import stat
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

from lomeasure import spice  # noqa: E402

# Stand-in for ngspice that writes a warning to stderr in the middle of a row,
# as the real one does during an operating point
INTERLEAVED = """#!/bin/sh
printf 'row 1.5 '
printf 'Warning: singular matrix:  check node n1\\n' >&2
printf '%s\\n' '-2 3e-3'
printf 'row 4 5 6\\n'
"""

STDERR_ERROR = """#!/bin/sh
printf 'row 1 2 3\\n'
printf 'Error: RHS "v(nowhere)" invalid\\n' >&2
"""

GARBLED = """#!/bin/sh
printf 'row 1 two 3\\n'
"""


class SpiceRunTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.bin = os.path.join(self.folder, "bin")
        os.makedirs(self.bin)
        self.path = os.environ["PATH"]
        os.environ["PATH"] = self.bin + os.pathsep + self.path

    def tearDown(self):
        os.environ["PATH"] = self.path

    def stand_in(self, script):
        path = os.path.join(self.bin, "ngspice")
        with open(path, "w") as handle:
            handle.write(script)
        os.chmod(path, os.stat(path).st_mode | stat.S_IEXEC)

    def run_deck(self):
        return spice.run("title\n.end\n", os.path.join(self.folder, "run"),
                         "deck", "row")

    def test_rows_read_from_stdout_alone(self):
        self.stand_in(INTERLEAVED)
        self.assertEqual(self.run_deck(), [[1.5, -2.0, 3e-3], [4.0, 5.0, 6.0]])

    def test_error_on_stderr_fails(self):
        self.stand_in(STDERR_ERROR)
        with self.assertRaises(spice.SimulationError):
            self.run_deck()

    def test_garbled_row_fails(self):
        self.stand_in(GARBLED)
        with self.assertRaises(spice.SimulationError):
            self.run_deck()


if __name__ == "__main__":
    unittest.main()
