"""Each committed file that a script types out equals what its script types out now."""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# (generator, the file it writes beside itself)
GENERATED = [("xschem/idac_sch.py", "xschem/idac.sch")]


class GeneratedTest(unittest.TestCase):
    def test_committed_equals_generated(self):
        for script, output in GENERATED:
            with self.subTest(script=script), tempfile.TemporaryDirectory() as folder:
                shutil.copy(os.path.join(ROOT, script), folder)
                subprocess.run([sys.executable, os.path.basename(script)], cwd=folder, check=True)
                with open(os.path.join(folder, os.path.basename(output))) as made, open(os.path.join(ROOT, output)) as kept:
                    self.assertEqual(made.read(), kept.read(), f"{output} differs from what {script} types out")


if __name__ == "__main__":
    unittest.main()
