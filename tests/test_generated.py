import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


class Generated(unittest.TestCase):
    def test_dac_netlist_matches_its_generator(self):
        with tempfile.TemporaryDirectory() as folder:
            fresh = os.path.join(folder, "lunet_dac.spice")
            subprocess.run([sys.executable, os.path.join(ROOT, "circuits", "lunet_dac.py"), fresh], check=True)
            with open(fresh) as handle, open(os.path.join(ROOT, "circuits", "lunet_dac.spice")) as committed:
                self.assertEqual(handle.read(), committed.read())


if __name__ == "__main__":
    unittest.main()
