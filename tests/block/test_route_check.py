import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "block"))

import route_check  # noqa: E402

LOG = """[INFO DRT-0165] Start pin access.
[INFO DRT-0166] Complete pin access.
[INFO DRT-0199]   Number of violations = 44.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0267] cpu time = 00:00:01
"""


class RouteCheck(unittest.TestCase):
    def test_the_last_count_decides(self):
        self.assertTrue(route_check.judge(LOG.format(last=0))[0])
        self.assertFalse(route_check.judge(LOG.format(last=1))[0])
        self.assertTrue(route_check.judge(LOG.replace("44", "0").replace("{last}", "0"))[0])
        self.assertFalse(route_check.judge("[INFO DRT-0199]   Number of violations = 0.\n"
                                           "[INFO DRT-0199]   Number of violations = 3.\n")[0], "the last count, not the least")

    def test_an_unreached_pin_fails(self):
        for line in ("[WARNING DRT-0073] No access point for dut/AP (Metal1).",
                     "[ERROR DRT-0073] No access point for dut/AP.",
                     "[WARNING DRT-0089] Pin AP does not have access point"):
            passed, lines = route_check.judge(LOG.format(last=0) + line + "\n")
            self.assertFalse(passed, line)
            self.assertIn(line, lines)
        self.assertTrue(route_check.judge(LOG.format(last=0) + "[INFO DRT-0166] Complete pin access.\n")[0])

    def test_an_unfinished_or_garbled_log_fails(self):
        self.assertFalse(route_check.judge("")[0])
        self.assertFalse(route_check.judge("[INFO DRT-0199]   Number of violations = many.\n")[0])
        self.assertFalse(route_check.judge(LOG.format(last=0).replace("Number of violations", "violations"))[0])

    def test_a_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(ROOT / "block/route_check.py"), str(Path(folder) / "3_route.log")],
                                  capture_output=True, text=True)
            self.assertEqual(done.returncode, 1)
            self.assertIn("no such file", done.stderr)
            done = subprocess.run([sys.executable, str(ROOT / "block/route_check.py")], capture_output=True, text=True)
            self.assertEqual(done.returncode, 2)


if __name__ == "__main__":
    unittest.main()
