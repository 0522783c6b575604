"""Runs the project's own tests, Python (test_*.py) and Tcl (test_*.tcl, through tclsh), and ends
with the plain line 'N passed, N failed'.

A Tcl test file uses tcltest and exits non-zero when a test failed; its counts are read from
tcltest's summary line ('FILE: Total N Passed N Skipped N Failed N'). A skipped test counts as a
failure (a test that can't run is no pass). A file that exits non-zero, or ends without that line,
counts as one failure more than its summary shows.
"""

import glob
import os
import re
import subprocess
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
suite = unittest.defaultTestLoader.discover(here, pattern="test_*.py")
result = unittest.TextTestRunner(verbosity=1).run(suite)
# A skipped test is counted as a failure, in Python as in Tcl: a test that can't run is no pass.
bad = len(result.failures) + len(result.errors) + len(result.skipped)
passed = result.testsRun - bad

for script in sorted(glob.glob(os.path.join(here, "test_*.tcl"))):
    done = subprocess.run(["tclsh", script], cwd=os.path.dirname(here), stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    sys.stdout.write(done.stdout)
    summary = re.search(r"Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)", done.stdout)
    if summary:
        passed += int(summary[2])
        bad += int(summary[4]) + int(summary[3])
    if not summary or done.returncode != 0 and not (summary and int(summary[4])):
        print(f"{os.path.basename(script)}: exit code {done.returncode}" + ("" if summary else ", no tcltest summary"))
        bad += 1

print(f"{passed} passed, {bad} failed")
sys.exit(1 if bad or not passed else 0)
