# Band search outcomes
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
