"""Figures read from ngspice logs."""

from basalt.logs import read_figures, simple_table


def test_last_value_of_each_name_and_no_words(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("error_pct = 0.25\ngain = 0.9987\nerror_pct = 0.41\n"
                   "note = not-a-number\nvk               =  1.2e-01 from= 1e-06\n")
    assert read_figures(log) == {"error_pct": 0.41, "gain": 0.9987}


def test_a_missing_log_gives_nothing(tmp_path):
    assert read_figures(tmp_path / "absent.log") == {}


def test_simple_table_widens_each_column_to_its_widest_cell():
    text = simple_table(["corner", "gain (%)"], [["typical", "0.1011"], ["fs_cold", "-0.0064"]])
    assert text.splitlines() == [
        "=======  ========",
        "corner   gain (%)",
        "=======  ========",
        "typical  0.1011",
        "fs_cold  -0.0064",
        "=======  ========",
    ]
