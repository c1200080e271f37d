import filecmp
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
GENERATED = [
    ("stage.py", "medium.json", "amistep_medium.sch"),
    ("stage.py", "fine.json", "amistep_fine.sch"),
]


@pytest.mark.parametrize("generator, source, schematic", GENERATED)
def test_generated_schematic_is_current(tmp_path, generator, source, schematic):
    folder = os.path.join(ROOT, "xschem", "gen")
    output = tmp_path / schematic
    subprocess.run([sys.executable, generator, source, str(output)], cwd=folder, check=True,
                   capture_output=True)
    assert filecmp.cmp(output, os.path.join(ROOT, "xschem", schematic), shallow=False)
