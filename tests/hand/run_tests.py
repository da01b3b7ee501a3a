#!/usr/bin/env python3
import sys
import unittest
from pathlib import Path

here = Path(__file__).resolve().parent
suite = unittest.defaultTestLoader.discover(str(here), pattern="test_*.py", top_level_dir=str(here))
sys.exit(not unittest.TextTestRunner(verbosity=2).run(suite).wasSuccessful())
