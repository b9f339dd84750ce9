import numpy as np
import pytest

from jelwake import trim
from jelwake.measure import MeasureError
from jelwake.raw import RawError

GHZ = 1e9


class Fake:
    """A made-up frequency for each code, with a record of the rounds asked for."""

    def __init__(self, table):
        self.table = table
        self.rounds = []

    def __call__(self, codes):
        self.rounds.append(list(codes))
        return {code: self.table[code] for code in codes}


def linear(top, fall):
    return {code: top * (1 - fall * code) for code in range(16)}


def test_best_code_of_a_falling_response():
    fake = Fake(linear(10.4 * GHZ, 0.01))
    best, error, step, found = trim.search(fake)
    assert best == 4
    assert error == pytest.approx(0.16, abs=1e-6)
    assert step == pytest.approx(100 * 0.104 / 9.88, rel=1e-6)
    assert fake.rounds[0] == [8, 0, 15]
    assert all(len(codes) <= 2 for codes in fake.rounds[1:])
    assert {3, 4, 5} <= set(found)
    assert len(found) < 8


def test_best_code_near_the_top():
    fake = Fake(linear(10.1 * GHZ, 0.004))
    best, error, _, found = trim.search(fake)
    assert best == 2
    assert error == pytest.approx(100 * abs(10.1 * 0.992 - 10) / 10, rel=1e-6)
    assert {1, 2, 3} <= set(found)


def test_target_below_the_range():
    best, error, _, found = trim.search(Fake(linear(11.5 * GHZ, 0.005)))
    assert best == 15
    assert error == pytest.approx(100 * (11.5 * 0.925 - 10) / 10, rel=1e-6)
    assert 14 in found


def test_target_above_the_range():
    best, error, _, found = trim.search(Fake(linear(9.5 * GHZ, 0.005)))
    assert best == 0
    assert error == pytest.approx(5.0, rel=1e-6)
    assert 1 in found


def test_rising_response_fails():
    table = linear(10.4 * GHZ, 0.01)
    table[3] = table[8] - 0.05 * GHZ
    with pytest.raises(trim.TrimError, match="not monotonic"):
        trim.search(Fake(table))


def test_flat_response_fails():
    table = linear(10.4 * GHZ, 0.01)
    table[3] = table[8]
    with pytest.raises(trim.TrimError, match="not monotonic"):
        trim.search(Fake(table))


@pytest.mark.parametrize("below, above, expected", [
    (10.2, 9.9, 2.0),
    (10.1, 9.8, 100 * 0.2 / 9.8),
])
def test_largest_step_in_either_order(below, above, expected):
    table = {4: below * GHZ, 5: 10.0 * GHZ, 6: above * GHZ}
    for code in range(4):
        table[code] = table[4] * 1.005 ** (4 - code)
    for code in range(7, 16):
        table[code] = table[6] / 1.005 ** (code - 6)
    best, error, step, found = trim.search(Fake(table))
    assert best == 5
    assert error == pytest.approx(0.0, abs=1e-9)
    assert {4, 5, 6} <= set(found)
    assert step == pytest.approx(expected, rel=1e-6)


def test_search_simulates_both_ends():
    found = trim.search(Fake(linear(10.4 * GHZ, 0.01)))[3]
    assert {0, 15} <= set(found)


def test_range_known_answer():
    table = {code: (10.3 - 0.0375 * code) * GHZ for code in range(16)}
    above, below = trim.range_pct(trim.search(Fake(table))[3])
    assert above == pytest.approx(3.0, rel=1e-6)
    assert below == pytest.approx(2.625, rel=1e-6)


def test_range_ends_swapped_fail():
    table = linear(10.4 * GHZ, 0.01)
    table[0], table[15] = table[15], table[0]
    with pytest.raises(trim.TrimError, match="not monotonic"):
        trim.search(Fake(table))


def test_range_short_of_the_target():
    above, below = trim.range_pct({0: 9.9 * GHZ, 15: 9.5 * GHZ})
    assert above == pytest.approx(-1.0, rel=1e-6)
    assert below == pytest.approx(5.0, rel=1e-6)


def test_range_needs_both_ends():
    with pytest.raises(trim.TrimError, match="code 15"):
        trim.range_pct({0: 10.3 * GHZ, 8: 10.0 * GHZ})


def test_pins_follow_the_code():
    text = trim.pins(9)
    assert "vtrim0 trim0_src 0 {vdd}" in text
    assert "vtrim3 trim3_src 0 {vdd}" in text
    assert "rtrim1 trim1 vss 1k" in text
    assert "vtrim1" not in text and "vtrim2" not in text


def test_deck_includes_by_absolute_path():
    text = trim.deck(8, "/abs/header.spice", "/abs/cells.spice")
    assert text.splitlines()[0] == "jelwake trim code 8"
    assert f".include {trim.ROOT / 'spice/jelwake.spice'}" in text
    assert ".include /abs/header.spice" in text
    assert ".tran 2p 6n" in text
    assert trim.INSTANCE in text.splitlines()


def clock_run(raw_file, amplitude, frequency=10 * GHZ):
    time = np.arange(0, 5e-9, 1e-12)
    half = amplitude / 2 * np.sin(2 * np.pi * frequency * time)
    raw_file("trim.raw", {"time": time, "dp": 0.9 + half, "dn": 0.9 - half})


def test_measure_run(raw_file, tmp_path):
    clock_run(raw_file, 0.5, 9.8 * GHZ)
    value, swing = trim.measure_run(tmp_path)
    assert value == pytest.approx(9.8 * GHZ, rel=1e-4)
    assert swing == pytest.approx(1.0, rel=1e-3)


def test_no_oscillation_fails(raw_file, tmp_path):
    clock_run(raw_file, 0.01)
    with pytest.raises(MeasureError, match="no oscillation"):
        trim.measure_run(tmp_path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawError):
        trim.measure_run(tmp_path)


def test_outside_signoff_needs_a_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main([]) == 1
    assert "--corner" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert trim.main(["--corner", "tt", "--out", str(tmp_path), "--netlists", str(tmp_path / "none")]) == 1
    assert "make netlists" in capsys.readouterr().err


def test_missing_top_level_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    assert trim.main(["--corner", "tt", "--out", str(tmp_path / "out")]) == 1
    assert "jelwake.spice is missing" in capsys.readouterr().err


def test_line_through_the_bracket_finds_the_code():
    fake = Fake(linear(10.01 / 0.97 * GHZ, 0.01))
    best, _, _, found = trim.search(fake)
    assert best == 3
    assert fake.rounds == [[8, 0, 15], [3, 4], [2]]


def test_likely_neighbour_on_the_side_of_the_better_end():
    assert trim.likely_neighbour({2: 10.02 * GHZ, 4: 9.9 * GHZ}, 2, 4, 10 * GHZ) == [1]
    assert trim.likely_neighbour({2: 10.1 * GHZ, 4: 9.99 * GHZ}, 2, 4, 10 * GHZ) == [5]


def test_guesses_follow_the_line():
    found = {0: 10.4 * GHZ, 8: 9.6 * GHZ}
    assert trim.guesses(found, 0, 8, 10 * GHZ, 2) == [4, 5]
    assert trim.guesses(found, 0, 8, 10.3 * GHZ, 2) == [1, 2]
    assert trim.guesses(found, 0, 8, 10 * GHZ, 1) == [4]


def test_one_job_runs_one_code_a_round():
    fake = Fake(linear(10.01 / 0.97 * GHZ, 0.01))
    assert trim.search(fake, jobs=1)[0] == 3
    assert fake.rounds[0] == [8, 0, 15]
    assert all(len(codes) == 1 for codes in fake.rounds[1:])
    assert fake.rounds[-1] == [2]
