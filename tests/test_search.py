# Band search outcomes
import pytest

from numira import search


def counts(table):
    return lambda code: table[code]


def test_single_outcome_keeps_the_chosen_band_on_a_tie():
    table = [95 - 2.5 * code for code in range(16)]
    table[13] = 63.0
    assert search.outcomes(counts(table)) == {(12, 65)}


def test_a_count_that_reads_either_way_gives_both_bands():
    table = [95 - 2.5 * code for code in range(16)]
    table[13] = 63.5
    assert search.outcomes(counts(table)) == {(12, 65), (13, 64)}


def test_a_trial_on_the_window_follows_both_branches():
    table = [95 - 2.5 * code for code in range(16)]
    table[8] = 64.5
    found = search.outcomes(counts(table))
    assert (12, 65) in found
    assert {(8, 64), (8, 65)} <= found


def test_the_slowest_band_has_no_higher_neighbour():
    table = [200.0] * 16
    assert search.outcomes(counts(table)) == {(15, 200)}


# cal_fail window from the RTL
RTL = '''  localparam int TARGET     = 64;
  localparam int REACH_LOW  = 58;
  localparam int REACH_HIGH = 71;
'''


def write(tmp_path, text):
    path = tmp_path / "numira_band_search.sv"
    path.write_text(text)
    return path


def test_the_window_comes_from_the_band_search_rtl():
    assert search.reach_window() == (58, 71)


def test_the_window_reads_both_localparams(tmp_path):
    text = RTL.replace("= 58;", "= 56;").replace("= 71;", "= 73;")
    assert search.reach_window(write(tmp_path, text)) == (56, 73)


def test_a_commented_localparam_is_not_read(tmp_path):
    text = RTL.replace("  localparam int REACH_HIGH", "  // localparam int REACH_HIGH")
    with pytest.raises(search.SearchError, match="REACH_HIGH"):
        search.reach_window(write(tmp_path, text))


@pytest.mark.parametrize("text, message", [
    (RTL.replace("REACH_LOW  = 58", "REACH_LOW  = 7'd58"), "REACH_LOW"),
    (RTL + "  localparam int REACH_HIGH = 72;\n", "found 2"),
    (RTL.replace("= 58;", "= 65;"), "do not enclose"),
    ("", "REACH_LOW"),
])
def test_an_unreadable_window_fails(tmp_path, text, message):
    with pytest.raises(search.SearchError, match=message):
        search.reach_window(write(tmp_path, text))


def test_a_missing_rtl_file_fails(tmp_path):
    with pytest.raises(search.SearchError, match="cannot read"):
        search.reach_window(tmp_path / "absent.sv")
