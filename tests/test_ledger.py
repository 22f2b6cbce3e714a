# ==============================================================================
# test_ledger.py    Run-time ledger of a sign-off folder
# ==============================================================================

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                "..", "tools"))

import ledger  # noqa: E402


def run_folder(root, path, start, end, first="run.log.cmd"):
    folder = os.path.join(root, path)
    os.makedirs(folder)
    for name, stamp in ((first, start), ("run.sp", start),
                        ("run.log", end)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write("x\n")
        os.utime(os.path.join(folder, name), (stamp, stamp))


class LedgerTest(unittest.TestCase):

    def test_known_runs(self):
        with tempfile.TemporaryDirectory() as root:
            run_folder(root, "spec/lo/tt", 1000.0, 3400.0)
            run_folder(root, "spec/quad/tt/seed1", 1000.0, 1020.0)
            run_folder(root, "spec/quad/tt/seed2", 1000.0, 1030.0)
            found = dict(ledger.runs(root))
            self.assertAlmostEqual(found["spec/lo/tt"], 2400.0)
            totals = ledger.by_bench(ledger.runs(root))
            self.assertEqual(totals["lo"], (2400.0, 1))
            self.assertEqual(totals["quad"], (50.0, 2))

    def test_command_bench_counts(self):
        with tempfile.TemporaryDirectory() as root:
            run_folder(root, "spec/model/tt", 1000.0, 1300.0, first="command.log.cmd")
            run_folder(root, "spec/lo/tt", 1000.0, 1100.0)
            totals = ledger.by_bench(ledger.runs(root))
            self.assertEqual(totals["model"], (300.0, 1))
            self.assertEqual(totals["lo"], (100.0, 1))

    def test_end_is_the_last_file(self):
        with tempfile.TemporaryDirectory() as root:
            run_folder(root, "spec/amp/tt", 500.0, 560.0)
            late = os.path.join(root, "spec/amp/tt/tank.txt")
            open(late, "w").close()
            os.utime(late, (620.0, 620.0))
            self.assertAlmostEqual(dict(ledger.runs(root))["spec/amp/tt"], 120.0)

    def test_empty_or_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(ledger.LedgerError):
                ledger.runs(root)
        with self.assertRaises(ledger.LedgerError):
            ledger.runs("/nonexistent/folder")


if __name__ == "__main__":
    unittest.main()
