import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from sinefit import read_wrdata  # noqa: E402

CLOCK = 156.25e-9


def test_smoke_deck_code_and_hold_edge(tmp_path):
    design = ROOT / "build" / "cosim" / "controller_cosim.so"
    assert design.exists(), "build/cosim/controller_cosim.so is missing: run make first"

    # The model is linked into the run folder and reached by a relative path, so
    # the deck runs in plain ngspice.
    (tmp_path / "build" / "cosim").mkdir(parents=True)
    (tmp_path / "build" / "cosim" / design.name).symlink_to(design)
    deck = (ROOT / "benches" / "blocks" / "cosim_smoke.sp").read_text().replace("$ROOT", ".")
    (tmp_path / "smoke.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "smoke.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr

    assert done.returncode == 0, log
    assert not re.search(r"(?m)^\s*error", log, re.I), log
    assert re.search(r"(?m)^smoke_code = 173$", log), log

    # Frame 0 starts at clock edge 8. The codes of the SETTLE frame and of the
    # frame that starts as SETTLE falls are dropped, so the one code is placed at
    # the hold edge of frame 2 (edge 676). The clock edge is
    # at 1 ns, then the bridges and the design add 1.6 ns.
    samples = read_wrdata(tmp_path / "cosim_smoke.txt", 1.8)
    assert len(samples) == 1
    hold, code = samples[0]
    assert code == 173
    assert hold == pytest.approx(676 * CLOCK + 2.6e-9, abs=0.5e-9)
