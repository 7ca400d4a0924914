import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_skewed_bridges_differ_from_the_sequencer_only_by_late_lines():
    original = (ROOT / "cells" / "bowsar_logic.sp").read_text()
    skewed = (ROOT / "benches" / "bowsar_logic_skew.sp").read_text()
    block = skewed[skewed.index("* SKEW"):skewed.index("* OUTPUT BRIDGES")]
    late = re.findall(r"^alate_\w+ (d_\w+) (d_\w+_late) bowsar_logic_late$", block, re.M)
    assert [line for line, _ in late] == ["d_dac_trk", "d_dump1", "d_hold_trk"]
    restored = skewed.replace(block, "")
    for line, delayed in late:
        assert delayed in restored
        restored = restored.replace(delayed, line)
    assert restored == original
