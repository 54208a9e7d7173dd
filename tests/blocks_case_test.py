#!/usr/bin/env python3
"""The committed tt blocks file must come from the circuits and block runs in the tree."""

import json
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests/cases"))
import blocks_inputs  # noqa: E402


class BlocksCase(unittest.TestCase):
    def test_inputs_unchanged_since_generated(self):
        blocks = json.loads((ROOT / "tests/cases/blocks_tt.json").read_text())
        self.assertIn("inputs_sha256", blocks, "blocks_tt.json records no hash of its inputs")
        self.assertEqual(blocks["inputs_sha256"], blocks_inputs.digest(),
                         "spice/, benches/model or the model bench changed since blocks_tt.json was made: "
                         "run tests/cases/make_blocks_tt.sh on a clean tree")

    def test_digest_sees_a_one_byte_change(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            (root / "spice").mkdir()
            (root / "spice/a.spice").write_text("* a\n")
            (root / "spice/b.spice").write_text("* b\n")
            before = blocks_inputs.digest(root)
            (root / "spice/b.spice").write_text("* c\n")
            self.assertNotEqual(before, blocks_inputs.digest(root))

    def test_digest_sees_a_renamed_file(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            (root / "spice").mkdir()
            (root / "spice/a.spice").write_text("* a\n")
            before = blocks_inputs.digest(root)
            (root / "spice/a.spice").rename(root / "spice/z.spice")
            self.assertNotEqual(before, blocks_inputs.digest(root))

    def test_no_inputs_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FileNotFoundError):
                blocks_inputs.digest(Path(folder))


if __name__ == "__main__":
    unittest.main()
