"""Figures read from ngspice logs."""

from basalt.logs import read_figures


def test_last_value_of_each_name_and_no_words(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("error_pct = 0.25\ngain = 0.9987\nerror_pct = 0.41\n"
                   "note = not-a-number\nvk               =  1.2e-01 from= 1e-06\n")
    assert read_figures(log) == {"error_pct": 0.41, "gain": 0.9987}


def test_a_missing_log_gives_nothing(tmp_path):
    assert read_figures(tmp_path / "absent.log") == {}
