"""Tests of the trim logic bench"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import trim_logic
from benches.trim_logic import Pixel, Result, Stuck
from model import pixel

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
WIDTHS = {"typical": 100.0}
LINEAR = 3000.0 - 60.0 * np.arange(32)


def chances_with(**values):
    chances = np.linspace(0.0, 1.0, 32)
    for code, value in values.items():
        chances[int(code.removeprefix("code"))] = value
    return chances


@pytest.fixture(scope="module")
def built():
    subprocess.run(["make", "-s", "logic"], cwd=ROOT, check=True)
    return trim_logic.LOGIC_BENCH, trim_logic.RESET_BENCH


# Acceptance rule

def test_a_step_fires_on_at_least_half_of_its_injections():
    assert trim_logic.step_fire_chances([2000.0], 2000.0, 100.0, 1)[0] == pytest.approx(0.5)
    # 0.3^3 + 3 x 0.3^2 x 0.7 for two or three hits of three
    threshold = 2000.0 - 100.0 * -0.5244005127080407
    assert trim_logic.step_fire_chances([threshold], 2000.0, 100.0, 3)[0] == pytest.approx(0.216, abs=1e-6)
    # 64 of 128 hits at one half counts as firing, so the chance is above one half
    assert trim_logic.step_fire_chances([2000.0], 2000.0, 100.0, 128)[0] == pytest.approx(0.5351, abs=1e-4)


def test_the_half_code_is_exact():
    assert trim_logic.judge_code(17, 17, chances_with()) == "exact"


@pytest.mark.parametrize("chance, verdict", [(2e-4, "ambiguous"), (1e-4, "ambiguous"), (5e-5, None)])
def test_the_code_below_needs_a_chance_that_its_step_fired(chance, verdict):
    assert trim_logic.judge_code(16, 17, chances_with(code16=chance)) == verdict


@pytest.mark.parametrize("chance, verdict", [(1 - 2e-4, "ambiguous"), (1 - 5e-5, None)])
def test_the_code_above_needs_a_chance_that_the_half_code_missed(chance, verdict):
    assert trim_logic.judge_code(18, 17, chances_with(code17=chance)) == verdict


def test_the_rule_reads_the_step_on_the_right_side():
    # An ambiguous half code's step does not excuse the code below, nor the code below's step the one above
    assert trim_logic.judge_code(16, 17, chances_with(code16=0.0, code17=0.5)) is None
    assert trim_logic.judge_code(18, 17, chances_with(code16=0.5, code17=1.0)) is None


@pytest.mark.parametrize("found", [15, 19, 0, 31])
def test_two_or_more_codes_away_always_fail(found):
    assert trim_logic.judge_code(found, 17, np.full(32, 0.5)) is None


def test_an_ambiguous_s_curve_accepts_both_neighbours_and_a_sharp_one_neither():
    # Codes 16 and 17 sit 15 e above and 5 e below the charge
    at_charge = 1995.0 - 20.0 * (np.arange(32) - 17)
    wide = trim_logic.step_fire_chances(at_charge, 2000.0, 100.0, 128)
    sharp = trim_logic.step_fire_chances(at_charge, 2000.0, 5.0, 128)
    half = int(pixel.half_code(at_charge, 2000.0)[0])
    assert half == 17
    assert [trim_logic.judge_code(code, half, wide) for code in (16, 18)] == ["ambiguous", "ambiguous"]
    assert [trim_logic.judge_code(code, half, sharp) for code in (16, 18)] == [None, None]


def test_outcomes_of_a_sure_search_fall_on_one_code():
    for code in (0, 5, 16, 17, 31):
        chances = (np.arange(32) >= code).astype(float)
        outcome = trim_logic.outcome_chances(chances)
        assert outcome[code] == pytest.approx(1.0) and outcome.sum() == pytest.approx(1.0)
    assert trim_logic.outcome_chances(np.zeros(32))[31] == pytest.approx(1.0)


def test_outcomes_agree_with_the_model_search():
    thresholds = np.tile(LINEAR - 10.0, (20000, 1))
    codes, _, _ = pixel.search(thresholds, 2000.0, 100.0, 8, np.random.default_rng(5))
    chances = trim_logic.step_fire_chances(thresholds[0], 2000.0, 100.0, 8)
    expected = trim_logic.outcome_chances(chances)
    measured = np.bincount(codes, minlength=32) / codes.size
    assert expected.sum() == pytest.approx(1.0)
    assert np.abs(measured - expected).max() < 0.01


def test_the_rule_misses_a_correct_search_rarely_with_many_injections_only():
    thresholds = LINEAR - 29.0
    half = int(pixel.half_code(thresholds, 2000.0)[0])
    few = trim_logic.rule_miss_chance(half, trim_logic.step_fire_chances(thresholds, 2000.0, 137.0, 8))
    many = trim_logic.rule_miss_chance(half, trim_logic.step_fire_chances(thresholds, 2000.0, 137.0, 128))
    assert few > 0.01 and many < 1e-4


@pytest.mark.parametrize("code, high, steps", [(0, False, 6), (1, False, 6), (16, False, 5), (17, False, 5),
                                               (31, False, 5), (31, True, 5)])
def test_search_steps(code, high, steps):
    assert trim_logic.search_steps(code, high) == steps


# Replay of the noise samples through the model's search

def shot_by_shot(item, injections):
    """The search written out plainly, one pixel and one noise sample at a time."""
    lower, upper, shot = 0, 32, 0
    while True:
        middle = (lower + upper) // 2
        hits = 0
        for _ in range(injections):
            hits += item.charge + item.noise[shot] > item.thresholds[min(middle, 31)]
            shot += 1
        if 2 * hits >= injections:
            upper = middle
            if lower == middle:
                return middle, middle == 0, False
        else:
            lower = middle + 1
            if middle + 1 == upper:
                return min(upper, 31), False, upper == 32


def test_the_replay_equals_the_search_written_out(tmp_path):
    rng = np.random.default_rng(8)
    injections = 5
    items = []
    for offset in rng.uniform(-900.0, 900.0, 40):
        items.append(Pixel("typical", 2000.0 + rng.normal(0, 10), 137.0, injections, LINEAR + offset,
                           rng.standard_normal(6 * injections) * 137.0))
    codes, low, high = trim_logic.replay(items)
    expected = [shot_by_shot(item, injections) for item in items]
    assert [tuple(map(bool, (l, h))) for l, h in zip(low, high)] == [(l, h) for _, l, h in expected]
    assert list(codes) == [code for code, _, _ in expected]
    assert len(set(codes)) > 5


def test_the_replay_follows_its_noise_samples():
    quiet = Pixel("typical", 2000.0, 100.0, 2, LINEAR, np.zeros(12))
    pushed = Pixel("typical", 2000.0, 100.0, 2, LINEAR, np.full(12, 50.0))
    alone = Pixel("typical", 2000.0, 100.0, 1, LINEAR, np.full(6, 50.0))
    codes, _, _ = trim_logic.replay([quiet, pushed, alone])
    assert list(codes) == [17, 16, 16]


def test_the_replay_refuses_a_different_count():
    replay = trim_logic.Replay([Pixel("typical", 2000.0, 100.0, 2, LINEAR, np.zeros(12))])
    with pytest.raises(trim_logic.BenchError):
        replay.binomial(3, np.array([0.5]))


def test_the_replay_refuses_a_probability_of_no_code():
    replay = trim_logic.Replay([Pixel("typical", 2000.0, 100.0, 2, LINEAR, np.zeros(12))])
    with pytest.raises(trim_logic.BenchError):
        replay.binomial(2, np.array([0.123456]))


# Table

def pixels_for_table():
    rng = np.random.default_rng(3)
    return [Pixel("typical", 2000.0 + rng.normal(), 100.0, count, LINEAR + rng.normal(0, 50, 32),
                  rng.standard_normal(6 * count) * 100.0) for count in (2, 128, 255)]


def test_the_table_reads_back_bit_for_bit(tmp_path):
    items = pixels_for_table()
    cases = [Stuck("typical", 4, 0.01, 65535, LINEAR / 3.0)]
    trim_logic.write_table(tmp_path / "table.txt", items, cases)
    read, read_cases = trim_logic.read_table(tmp_path / "table.txt", WIDTHS)
    assert len(read) == 3 and len(read_cases) == 1
    for item, back in zip(items, read):
        assert back.charge == item.charge and back.width == 100.0 and back.injections == item.injections
        assert np.array_equal(back.thresholds, item.thresholds) and np.array_equal(back.noise, item.noise)
    assert (read_cases[0].code, read_cases[0].rate, read_cases[0].hold) == (4, 0.01, 65535)
    assert np.array_equal(read_cases[0].thresholds, LINEAR / 3.0)


def test_the_case_table_reads():
    items, cases = trim_logic.read_table(CASES / "trim_logic_table.txt", WIDTHS)
    assert len(items) == 4 and len(cases) == 1 and items[0].injections == 2
    assert items[3].noise[0] == 50.0 and items[2].thresholds[31] == 5000.0 - 60.0 * 31


@pytest.mark.parametrize("damage", [
    ("typical 2000.0 2 12", "typical 2000.0 two 12"),
    ("typical 2000.0 2 12", "typical 2000.0 2 13"),
    ("pixels 4", "pixels 5"),
    ("pixel 1 typical", "pixel 2 typical"),
    ("pixel 0 typical", "pixel 0 nokit"),
    ("2940.0", "2940.0.0"),
    ("2940.0", "nan"),
    ("\nend", ""),
    ("\nend", "\nend\n1.0"),
    ("stuck 0 typical", "hold 0 typical"),
])
def test_a_damaged_table_fails(tmp_path, damage):
    text = (CASES / "trim_logic_table.txt").read_text()
    assert damage[0] in text
    (tmp_path / "table.txt").write_text(text.replace(damage[0], damage[1], 1))
    with pytest.raises(trim_logic.TableError):
        trim_logic.read_table(tmp_path / "table.txt", WIDTHS)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(trim_logic.TableError):
        trim_logic.read_table(tmp_path / "none.txt", WIDTHS)


def test_the_writer_refuses_what_the_logic_cannot_take(tmp_path):
    items = pixels_for_table()
    items[2].injections = 256
    with pytest.raises(trim_logic.TableError):
        trim_logic.write_table(tmp_path / "table.txt", items, [])
    items = pixels_for_table()
    items[0].noise[3] = np.inf
    with pytest.raises(trim_logic.TableError):
        trim_logic.write_table(tmp_path / "table.txt", items, [])
    items = pixels_for_table()
    items[1].thresholds = items[1].thresholds[:31]
    with pytest.raises(trim_logic.TableError):
        trim_logic.write_table(tmp_path / "table.txt", items, [])


# Icarus output

def test_the_search_log_reads():
    results, cases, errors = trim_logic.read_search_log((CASES / "trim_logic_log.txt").read_text(), 4, 1)
    assert results[0] == Result(17, False, False, 10)
    assert results[1] == Result(0, True, False, 12)
    assert results[2] == Result(31, False, True, 10)
    assert cases[0] == [78985.0, 93980.0, 118985.0, 121995.0, 122105.0, 0]
    assert errors == 0


def test_a_timeout_or_unknown_output_is_a_result_of_none():
    text = (CASES / "trim_logic_log.txt").read_text()
    text = text.replace("result 1 0 1 0 12", "result 1 timeout").replace("result 2 31 0 1 10", "result 2 unknown")
    text = text.replace("stuck 0 78985.0 93980.0 118985.0 121995.0 122105.0 0", "stuck 0 timeout")
    results, cases, _ = trim_logic.read_search_log(text, 4, 1)
    assert results[1] is None and results[2] is None and cases[0] is None


@pytest.mark.parametrize("damage", [
    ("result 1 0 1 0 12\n", ""),
    ("result 1 0 1 0 12", "result 1 x 1 0 12"),
    ("result 1 0 1 0 12", "result 1 0 1 0"),
    ("result 1 0 1 0 12", "result 1 0 2 0 12"),
    ("result 1 0 1 0 12", "result 0 0 1 0 12"),
    ("stuck 0 78985.0", "stuck 0 78985.0x"),
    ("stuck 0 78985.0", "stuck 0 nan"),
    ("stuck 0 78985.0 93980.0 118985.0 121995.0 122105.0 0\n", ""),
    ("sequence_errors = 0", "sequence_errors = some"),
    ("sequence_errors = 0\n", ""),
    ("\nend\n", "\n"),
])
def test_a_damaged_search_log_fails(damage):
    text = (CASES / "trim_logic_log.txt").read_text()
    assert damage[0] in text
    with pytest.raises(trim_logic.LogError):
        trim_logic.read_search_log(text.replace(damage[0], damage[1], 1), 4, 1)


def test_the_search_log_fails_for_a_pixel_too_few():
    with pytest.raises(trim_logic.LogError):
        trim_logic.read_search_log((CASES / "trim_logic_log.txt").read_text(), 5, 1)


def test_the_reset_log_reads():
    assert trim_logic.read_reset_log((CASES / "trim_reset_log.txt").read_text()) == (3, 31022)


@pytest.mark.parametrize("damage", [
    ("unknown_outputs = 3\n", ""),
    ("unknown_outputs = 3", "unknown_outputs = x"),
    ("reset_samples = 31022", "reset_samples = 12"),
    ("reset_samples = 31022\n", ""),
    ("unknown_outputs = 3\n", "unknown_outputs = 3\nunknown_outputs = 0\n"),
])
def test_a_damaged_reset_log_fails(damage):
    text = (CASES / "trim_reset_log.txt").read_text()
    with pytest.raises(trim_logic.LogError):
        trim_logic.read_reset_log(text.replace(damage[0], damage[1], 1))


# Stuck hit line

GOOD = [100.0, 200100.0, 1310800.0, 1313810.0, 1313920.0, 0]


def test_a_forced_auto_zero_in_time_passes():
    assert trim_logic.judge_stuck(GOOD, 65535) == []


@pytest.mark.parametrize("position, value", [
    (1, 700000.0),
    (2, 660000.0),
    (2, 1312000.0),
    (3, 1313000.0),
    (3, 1320000.0),
    (4, 1313000.0),
    (5, 3),
])
def test_a_late_early_or_stuck_case_fails(position, value):
    times = list(GOOD)
    times[position] = value
    assert trim_logic.judge_stuck(times, 65535)


def test_a_case_without_an_auto_zero_fails():
    assert trim_logic.judge_stuck(None, 65535)


# The Icarus benches

def test_the_search_bench_finds_the_known_codes(built, tmp_path):
    logic, _ = built
    text = trim_logic.run([(logic, [f"+table={CASES / 'trim_logic_table.txt'}"], tmp_path / "log.txt")])[0]
    results, cases, errors = trim_logic.read_search_log(text, 4, 1)
    assert [results[index].code for index in range(4)] == [17, 0, 31, 16]
    assert [(results[index].low, results[index].high) for index in range(4)] == \
        [(False, False), (True, False), (False, True), (False, False)]
    assert errors == 0
    assert trim_logic.judge_stuck(cases[0], 2000) == []
    # The stuck pixel's threshold of 150 e drifts to zero 15 us after the auto-zero
    armed, stuck_at = cases[0][:2]
    assert stuck_at - armed == pytest.approx(15000.0 - 10.0, abs=20.0)

    items, _ = trim_logic.read_table(CASES / "trim_logic_table.txt", WIDTHS)
    verdicts = trim_logic.judge_pixels(items, results, 2)
    assert [verdict for verdict, _ in verdicts] == ["exact", "exact", "exact", "ambiguous"]
    verdicts = trim_logic.judge_pixels(items, results, 128)
    assert [verdict for verdict, _ in verdicts] == ["replayed"] * 4


def test_the_search_bench_stops_on_a_damaged_table(built, tmp_path):
    logic, _ = built
    text = (CASES / "trim_logic_table.txt").read_text().replace("2940.0", "garbled", 1)
    (tmp_path / "table.txt").write_text(text)
    with pytest.raises(trim_logic.BenchError):
        trim_logic.run([(logic, [f"+table={tmp_path / 'table.txt'}"], tmp_path / "log.txt")])


def test_a_missing_bench_fails(tmp_path):
    with pytest.raises(trim_logic.BenchError):
        trim_logic.run([(tmp_path / "none.vvp", [], tmp_path / "log.txt")])


def reset_test(folder, source):
    subprocess.run(["iverilog", "-g2012", "-s", "trim_reset_tb", "-o", str(folder / "reset.vvp"),
                    str(ROOT / "tb" / "trim_reset_tb.sv"), str(source)], check=True)
    return trim_logic.read_reset_log(trim_logic.run([(folder / "reset.vvp", [], folder / "log.txt")])[0])


def test_the_reset_test_counts_an_output_left_out_of_reset(tmp_path):
    source = (ROOT / "rtl" / "trim_search.sv").read_text()
    line = "            low     <= 1'b0;\n"
    assert source.count(line) == 1
    (tmp_path / "trim_search.sv").write_text(source.replace(line, ""))
    unknown, samples = reset_test(tmp_path, tmp_path / "trim_search.sv")
    assert unknown > 0 and samples >= trim_logic.RESET_SAMPLES_LEAST


def test_the_reset_test_passes_the_logic(tmp_path):
    assert reset_test(tmp_path, ROOT / "rtl" / "trim_search.sv")[0] == 0


def test_the_bench_fails_without_a_corner_s_parameters(tmp_path, monkeypatch):
    def value(number, unit):
        return pixel.Parameter(number, unit, "test")
    parameters = pixel.Parameters(
        corner="typical", gain_amp=value(16e-6, "V/e"), gain_sf=value(14e-6, "V/e"), gain_node=value(7e-6, "V/e"),
        step_arm=value(40e-3, "V"), step_az=value(-2e-3, "V"), unit_step=value(0.84e-3, "V"), trip=value(-1e-3, "V"),
        trip_step=value(0.0, "V"), injection_scale=value(1.0, ""), noise=value(150.0, "e"),
        capacitors={name: value(0.0, "relative sigma") for name in ["cf", "cinj", "cac", "cth", *(f"trim{bit}" for bit in range(5))]})
    for corner in trim_logic.CORNERS[:-1]:
        parameters.save(tmp_path / f"{corner}.json", "test")
    monkeypatch.setattr(trim_logic, "PARAMETERS", tmp_path)
    monkeypatch.setattr(trim_logic, "ROOT", tmp_path)
    with pytest.raises(trim_logic.BenchError):
        trim_logic.load_parameters()


@pytest.mark.parametrize("result, reason", [
    (None, "did not finish"),
    (Result(18, False, False, 10), "model's search"),
    (Result(17, False, True, 10), "model's search"),
    (Result(17, False, False, 12), "injections"),
])
def test_a_result_off_the_replay_fails(result, reason):
    items, _ = trim_logic.read_table(CASES / "trim_logic_table.txt", WIDTHS)
    results, _, _ = trim_logic.read_search_log((CASES / "trim_logic_log.txt").read_text(), 4, 1)
    results[0] = result
    verdict, text = trim_logic.judge_pixels(items, results, 2)[0]
    assert verdict is None and reason in text
