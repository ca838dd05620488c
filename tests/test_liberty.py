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


def made_up_cell(name, value):
    table = ('          index_1 ("0.1, 0.3");\n          index_2 ("0.01, 0.03");\n'
             f'          values ("{value}, {value}", "{value}, {value}");\n')
    return (f"  cell ({name}) {{\n    pin (X) {{\n      timing () {{\n"
            f"        cell_rise (delay_template) {{\n{table}        }}\n"
            f"        cell_fall (delay_template) {{\n{table}        }}\n      }}\n    }}\n  }}\n")


def test_pllctl_chains_name_every_gate():
    library = ("library (made_up) {\n" + made_up_cell("sg13g2_dlygate4sd3_1", 0.4)
               + made_up_cell("sg13g2_dlygate4sd1_1", 0.2) + "}\n")
    text = liberty.pllctl_sdf(library)
    assert text.count("(INSTANCE ") == 16
    assert "(INSTANCE ref_fine_delay_2)\n  (DELAY (ABSOLUTE (IOPATH A X (0.200) (0.200)))))" in text
    assert "(INSTANCE div_coarse_delay_4)\n  (DELAY (ABSOLUTE (IOPATH A X (0.400) (0.400)))))" in text
    with pytest.raises(liberty.LibertyError):
        liberty.pllctl_sdf(LIBRARY)
