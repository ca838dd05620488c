# ----------------------------------------------------------------------------
# test_pll_model.py   Band search timing read from the logic
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import pll_model  # noqa: E402
from potash.measure import MeasureError  # noqa: E402

HEADER = """module pf_pllctl #(
    parameter int WINDOW          = {window},
    parameter int PASS_COUNT      = {pass_count},
    parameter int SETTLE          = 4,
    parameter int LOCK_PERIODS    = 16
) ();
    localparam int START_HIGH   = 5;
    localparam int END_HIGH     = START_HIGH + WINDOW;
endmodule
"""


def timing(tmp_path, monkeypatch, text):
    path = tmp_path / "pf_pllctl.sv"
    path.write_text(text)
    monkeypatch.setattr(pll_model, "CONTROL", str(path))
    return pll_model.search_timing()


def test_timing_of_the_product_logic():
    window, settle, pass_count, start = pll_model.search_timing()
    assert 0 < pass_count <= window and settle >= 2 and start >= 0


@pytest.mark.parametrize("window, pass_count, expected", [(40, "WINDOW - 2", 38),
                                                          (40, "37", 37),
                                                          (30, "WINDOW + 1 - 3", 28)])
def test_timing_reads_numbers_and_sums(tmp_path, monkeypatch, window, pass_count, expected):
    text = HEADER.format(window=window, pass_count=pass_count)
    assert timing(tmp_path, monkeypatch, text) == (window, 4, expected, 5)


@pytest.mark.parametrize("text", [HEADER.format(window=40, pass_count="WINDOW * 2"),
                                  HEADER.format(window=40, pass_count="LIMIT - 1"),
                                  HEADER.format(window=40, pass_count="39").replace("SETTLE", "GAP"),
                                  HEADER.format(window=40, pass_count="39") +
                                  "    parameter int WINDOW = 12,\n",
                                  ""])
def test_timing_fails_on_garbled_logic(tmp_path, monkeypatch, text):
    with pytest.raises(MeasureError):
        timing(tmp_path, monkeypatch, text)


def test_timing_fails_without_the_logic(tmp_path, monkeypatch):
    monkeypatch.setattr(pll_model, "CONTROL", str(tmp_path / "missing.sv"))
    with pytest.raises(MeasureError):
        pll_model.search_timing()
