"""The model trim bench's SAR search: known answers against a static comparator."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from model_trim import search  # noqa: E402


@pytest.mark.parametrize("last_high", range(-1, 32))
def test_search_finds_the_last_code_with_cmp_high(last_high):
    """cmp = 1 (gain below target) up to last_high: the search ends there, trying five codes."""
    tried = []

    def decide(code):
        tried.append(code)
        return code <= last_high

    code, range_err = search(decide)
    assert code == max(last_high, 0)
    assert len(tried) == 5 and tried[0] == 16
    # the search never tries code 0: ending there on cmp = 0 flags the range, as the SAR does
    assert range_err == (last_high in (-1, 0, 31))
