# ----------------------------------------------------------------------------
# test_liberty.py   Delay-table look-up on a made-up library
# ----------------------------------------------------------------------------

import pytest

from potash import liberty

LIBRARY = """
library (made_up) {
  cell (dly_a) {
    pin (X) {
      timing () {
        cell_rise (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("1.0, 2.0", \\
                  "3.0, 4.0");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.5, 0.7", \\
                  "0.9, 1.1");
        }
      }
    }
  }
  cell (dly_b) {
    pin (X) {
      timing () {
        cell_rise (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("10.0, 20.0", \\
                  "30.0, 40.0");
        }
      }
    }
  }
}
"""


def test_corners_and_middle():
    assert liberty.delay(LIBRARY, "dly_a", "cell_rise", 0.1, 0.01) == pytest.approx(1.0)
    assert liberty.delay(LIBRARY, "dly_a", "cell_rise", 0.3, 0.01) == pytest.approx(3.0)
    assert liberty.delay(LIBRARY, "dly_a", "cell_rise", 0.1, 0.03) == pytest.approx(2.0)
    assert liberty.delay(LIBRARY, "dly_a", "cell_rise", 0.2, 0.02) == pytest.approx(2.5)
    assert liberty.delay(LIBRARY, "dly_a", "cell_fall", 0.2, 0.02) == pytest.approx(0.8)


def test_cells_are_not_mixed_up():
    # the second cell's table must not answer for the first, nor the first for the second
    assert liberty.delay(LIBRARY, "dly_b", "cell_rise", 0.1, 0.01) == pytest.approx(10.0)
    assert liberty.delay(LIBRARY, "dly_a", "cell_rise", 0.1, 0.01) == pytest.approx(1.0)


def test_extrapolates_beyond_the_table():
    assert liberty.delay(LIBRARY, "dly_a", "cell_rise", 0.1, 0.05) == pytest.approx(3.0)


def test_sdf_names_each_instance_with_rise_and_fall():
    text = liberty.sdf(LIBRARY, "top", [("chain_0", "dly_a")], 0.1, 0.01)
    assert '(INSTANCE chain_0)' in text
    assert '(IOPATH A X (1.000) (0.500))' in text
    assert text.startswith('(DELAYFILE') and text.rstrip().endswith(')')


@pytest.mark.parametrize("library, cell, kind", [
    (LIBRARY, "dly_c", "cell_rise"),
    (LIBRARY, "dly_b", "cell_fall"),
    (LIBRARY.replace('"1.0, 2.0"', '"1.0, x"'), "dly_a", "cell_rise"),
    (LIBRARY.replace('"1.0, 2.0"', '"1.0"'), "dly_a", "cell_rise"),
    (LIBRARY.replace('index_1 ("0.1, 0.3")', 'index_1 ("0.3, 0.1")'), "dly_a", "cell_rise"),
    ("", "dly_a", "cell_rise"),
])
def test_garbled_or_missing_tables_fail(library, cell, kind):
    with pytest.raises(liberty.LibertyError):
        liberty.delay(library, cell, kind, 0.2, 0.02)
