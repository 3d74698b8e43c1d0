import importlib.util
import shutil
import subprocess

from libsentry import ROOT, qa
from libsentry.views import lef

FAULTS = ROOT / "tests" / "faults"
CELL = "sentry_celem2_1"
SCRIPT = f"cells/{CELL}/{CELL}.py"


def test_pin_off_track(tmp_path):
    patch = FAULTS / "pin_off_track.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    assert shutil.which("patch"), "the patch command is not installed"

    # the patch is applied to a copy laid out like the repository
    copy = tmp_path / "copy"
    (copy / SCRIPT).parent.mkdir(parents=True)
    shutil.copy(ROOT / SCRIPT, copy / SCRIPT)
    done = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    spec = importlib.util.spec_from_file_location("patched_cell", copy / SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    gds = module.build().write(tmp_path / f"{CELL}.gds")
    directions = lef.read_verilog(ROOT / "cells" / CELL / f"{CELL}.v", CELL)
    out = lef.write_lef(gds, CELL, None, directions, tmp_path / f"{CELL}.lef")

    findings = qa.run_deck(gds, out, [CELL], tmp_path / "run")
    assert (CELL, "TPL.pin_on_track") in findings, findings
    assert any("pin B" in message for message in findings[(CELL, "TPL.pin_on_track")])
