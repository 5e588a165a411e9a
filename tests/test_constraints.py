from pathlib import Path

import pytest

from dormsar.constraints import (LIBERTY_CORNERS, SDC, margins, read_constraints,
                                 read_deck_figures)
from dormsar.measure import RecordError

CASES = Path(__file__).parent / "cases"


def case_constraints():
    return read_constraints((CASES / "constraint_figures.sdc").read_text())


def case_figures():
    return read_deck_figures((CASES / "bitloop_run.log").read_text())


def test_figures_are_read():
    constraints = case_constraints()
    assert constraints["rdy_cycle"] == 9.5
    assert constraints["first_rdy"] == 4.5
    assert constraints["core"]["ss_100C_1v60"] == {
        "conv_after_rdy": 1.5, "rdy_after_conv": 1.8, "cmp_after_conv": 1.55, "dac_time": 3.2}


def test_project_constraints_cover_every_corner_of_the_bench():
    constraints = read_constraints(SDC.read_text())
    for liberties in LIBERTY_CORNERS.values():
        for liberty in liberties:
            assert liberty in constraints["core"]


def test_margins_at_a_slow_corner():
    found = margins(case_figures(), case_constraints(), "ss_hot")
    assert found["rdy_fall"] == pytest.approx(1.15 - 1.8)
    assert found["cmp_fall"] == pytest.approx(0.95 - 1.55)
    assert found["dac_window"] == pytest.approx(7.3 - 4.6 - 3.2)
    assert found["cycle"] == pytest.approx(9.6 - 9.5)
    # the earlier of the two first decisions counts
    assert found["first_rdy"] == pytest.approx(4.7 - 4.5)


def test_fast_corner_takes_the_tightest_of_its_entries():
    # ff_n40C_1v95 asks for a later rdy fall and ff_100C_1v95 for a later cmp fall
    found = margins(case_figures(), case_constraints(), "ff_hot")
    assert found["rdy_fall"] == pytest.approx(1.15 - 1.1)
    assert found["cmp_fall"] == pytest.approx(0.95 - 0.9)
    assert found["dac_window"] == pytest.approx(7.3 - 4.6 - 2.6)


def test_later_falls_give_more_margin():
    figures = case_figures()
    before = margins(figures, case_constraints(), "ff_hot")
    figures["rdy_fall_ns"] += 0.5
    figures["cycle_min_ns"] -= 0.5
    after = margins(figures, case_constraints(), "ff_hot")
    assert after["rdy_fall"] == pytest.approx(before["rdy_fall"] + 0.5)
    assert after["cycle"] == pytest.approx(before["cycle"] - 0.5)


def test_typical_corner_has_no_figures():
    with pytest.raises(RecordError, match="no Liberty corner"):
        margins(case_figures(), case_constraints(), "tt")


def test_missing_corner_entry_fails():
    text = (CASES / "constraint_figures.sdc").read_text().replace("    ff_n40C_1v95 {0.4 1.1 0.8 2.6}\n", "")
    with pytest.raises(RecordError, match="no core figures for ff_n40C_1v95"):
        margins(case_figures(), read_constraints(text), "ff_hot")


def test_unseen_cmp_fall_fails():
    figures = case_figures()
    figures["cmp_fall_ns"] = 0.0
    with pytest.raises(RecordError, match="no fall was seen"):
        margins(figures, case_constraints(), "ss_cold")


@pytest.mark.parametrize("old, new, message", [
    ("{0.4 1.0 0.9 2.5}", "{0.4 1.0 0.9}", "3 core figures"),
    ("{0.4 1.0 0.9 2.5}", "{0.4 1.0 x 2.5}", "not a number"),
    ("ff_100C_1v95 {0.4", "ss_100C_1v60 {0.4", "listed twice"),
    ("set rdy_cycle 9.5\n", "", "settings of rdy_cycle"),
    ("set first_rdy 4.5\n", "set first_rdy 4.5\nset first_rdy 4.6\n", "settings of first_rdy"),
    ("set core_figures {", "set figures {", "0 core_figures blocks"),
])
def test_garbled_constraints_fail(old, new, message):
    text = (CASES / "constraint_figures.sdc").read_text()
    assert old in text
    with pytest.raises(RecordError, match=message):
        read_constraints(text.replace(old, new, 1))


def test_truncated_log_fails():
    text = (CASES / "bitloop_run.log").read_text()
    with pytest.raises(RecordError, match="no value for rdy_fall_ns"):
        read_deck_figures(text[: text.index("rdy_fall_ns")])


def test_garbled_log_value_fails():
    text = (CASES / "bitloop_run.log").read_text().replace("window_ns = 7.3", "window_ns = nan")
    with pytest.raises(RecordError, match="window_ns is not finite"):
        read_deck_figures(text)
