#!/usr/bin/env python3
"""Unit tests of the project's own measurements"""

import sys
import unittest
from pathlib import Path


class Tally(unittest.TextTestResult):
    def startTest(self, test):
        print(f"running {test.id()}", flush=True)
        super().startTest(test)


def main():
    suite = unittest.defaultTestLoader.discover(str(Path(__file__).parent), pattern="test_*.py")
    result = unittest.TextTestRunner(resultclass=Tally, verbosity=0, stream=sys.stdout).run(suite)
    failed = len(result.failures) + len(result.errors)
    print(f"unit: {result.testsRun - failed} passed, {failed} failed")
    return 1 if failed or not result.testsRun else 0


if __name__ == "__main__":
    sys.exit(main())
