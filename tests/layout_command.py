import os
import subprocess
import tempfile
import unittest

PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


class ScratchFolder(unittest.TestCase):
    """One scratch folder for the layouts a test class draws"""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()


class LayoutCommand(ScratchFolder):
    """Runs of a command line that reads one layout, COMMAND, whose error lines start with NAME"""
    COMMAND = None
    NAME = None

    def run_on(self, path, *options):
        return subprocess.run([PYTHON, self.COMMAND, path, *options], capture_output=True, text=True)

    def assert_error(self, result, message):
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertEqual(result.stdout, "")
        lines = result.stderr.splitlines()
        self.assertEqual(len(lines), 1, result.stderr)
        self.assertTrue(lines[0].startswith(f"{self.NAME}: "), result.stderr)
        self.assertIn(message, lines[0])
