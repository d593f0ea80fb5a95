"""benches/logic.py: the count it takes from each bench's last lines."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402


def test_figure_known():
    text = "span: found codes 12 to 50\nFAIL x\nfailures = 3\n- Verilator: $finish\n"
    assert logic.figure(text, "failures") == 3
    assert logic.figure("unknown_outputs = 0\n", "unknown_outputs") == 0
    assert logic.figure("unknown_outputs = 189\n", "unknown_outputs") == 189


@pytest.mark.parametrize("text", [
    "",                                    # missing
    "failures = 1\nfailures = 0\n",        # twice
    "failures = -1\n",                     # not a count
    "failures = 2.5\n",
    "failures = \n",
    "failures: 0\n",                       # another format
])
def test_figure_fails(text):
    with pytest.raises(ValueError):
        logic.figure(text, "failures")
