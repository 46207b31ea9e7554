import numpy as np
import pytest

from fumir import trim_logic

VDD = trim_logic.VDD
STEP = 0.5e-9


def linear(start_mhz, step_mhz):
    return trim_logic.linear(start_mhz, step_mhz)


def record(table, steps, done_at, after=60e6, stop=trim_logic.STOP, inj_early=None):
    """Bit levels, done, inj_en and a ring carrier at the table's frequency for each (start, code) step."""
    time = np.arange(0, stop, STEP)
    code = np.zeros(time.size, dtype=int)
    for start, value in steps:
        code[time >= start] = value
    frequency = np.array(table)[code]
    frequency[time >= done_at] = after
    phase = np.cumsum(frequency) * STEP
    result = {"time": time, "ring": 0.05 * np.cos(2 * np.pi * phase)}
    for bit in range(5):
        result[f"t{bit}"] = VDD * ((code >> bit) & 1)
    result["done"] = np.where(time >= done_at, VDD, 0.0)
    result["inj_en"] = result["done"].copy()
    if inj_early is not None:
        result["inj_en"][time >= inj_early] = VDD
    result["pinned"] = np.zeros(time.size)
    return result


NOMINAL = linear(30.2, 1.25)
STEPS = [(0, 16), (10e-6, 8), (18e-6, 12), (26e-6, 14), (34e-6, 15), (41e-6, 16)]


def test_nearest_code_either_side():
    assert trim_logic.nearest_code(linear(30.2, 1.25)) == 16
    assert trim_logic.nearest_code(linear(31.25, 1.25)) == 15
    # a table falling with the code finds the same nearest frequency
    assert trim_logic.nearest_code(tuple(reversed(linear(31.25, 1.25)))) == 16


def test_pinned_only_beyond_the_residual_at_an_end():
    assert trim_logic.expected_pinned(linear(55.0, 1.0))
    assert trim_logic.expected_pinned(linear(10.0, 1.0))
    assert not trim_logic.expected_pinned(linear(50.3, 1.0))
    assert not trim_logic.expected_pinned(linear(18.6, 1.0))
    assert not trim_logic.expected_pinned(linear(30.2, 1.25))


def test_cases_are_clear_of_count_resolution():
    # a count over 32 bit clocks resolves 0.156 MHz: no case may hinge on less than two counts
    resolution = 1 / (32 * 200e-9)
    for name, table in trim_logic.CASES.items():
        errors = sorted(abs(f - trim_logic.TARGET) for f in table)
        assert errors[1] - errors[0] >= 2 * resolution, name
        nearest = trim_logic.nearest_code(table)
        if nearest in (0, 31):
            assert abs(errors[0] - trim_logic.RESIDUAL) >= 1.5 * resolution, name
    assert {trim_logic.expected_pinned(table) for table in trim_logic.CASES.values()} == {True, False}


def test_sensitivity_for_the_lock_range():
    # wL = isf1 * (4 / pi) * I / 2
    isf1 = trim_logic.first_harmonic_sensitivity(15e6, 10e-6)
    assert isf1 * (4 / np.pi) * 10e-6 / 2 == pytest.approx(2 * np.pi * 15e6)
    assert trim_logic.first_harmonic_sensitivity(30e6, 10e-6) == pytest.approx(2 * isf1)


def test_codes_from_bit_levels():
    levels = {f"t{bit}": np.zeros(4) for bit in range(5)}
    levels["t0"] = np.array([VDD, 0, 0, VDD])
    levels["t4"] = np.array([0, VDD, 0, VDD])
    levels["t2"] = np.array([0, 0, VDD, VDD])
    assert list(trim_logic.codes(levels)) == [1, 16, 4, 21]


def test_mean_frequency_of_a_carrier():
    time = np.arange(0, 4e-6, STEP)
    ring = np.cos(2 * np.pi * 47.3e6 * time + 0.4)
    assert trim_logic.mean_frequency(time, ring, 1e-6, 3e-6) == pytest.approx(47.3e6, rel=1e-4)
    with pytest.raises(trim_logic.BenchError):
        trim_logic.mean_frequency(time, ring, 1e-6, 1.02e-6)


def test_a_good_search_passes():
    outcome = trim_logic.analyse(record(NOMINAL, STEPS, 48e-6), NOMINAL)
    assert outcome.code == 16
    assert outcome.done_at == pytest.approx(48e-6, abs=STEP)
    assert outcome.free_run_error < 0.01e6
    assert outcome.final_frequency == pytest.approx(60e6, abs=0.01e6)
    assert trim_logic.judge("nominal", NOMINAL, outcome) == []


def test_a_wrong_code_fails():
    steps = STEPS[:-1]
    outcome = trim_logic.analyse(record(NOMINAL, steps, 48e-6), NOMINAL)
    assert outcome.code == 15
    assert trim_logic.judge("nominal", NOMINAL, outcome) == ["code 15, nearest 16"]


def test_early_injection_fails():
    outcome = trim_logic.analyse(record(NOMINAL, STEPS, 48e-6, inj_early=20e-6), NOMINAL)
    assert "inj_en high before done" in trim_logic.judge("nominal", NOMINAL, outcome)


def test_a_ring_off_its_table_fails():
    shifted = tuple(f + 0.5e6 for f in NOMINAL)
    outcome = trim_logic.analyse(record(shifted, STEPS, 48e-6), NOMINAL)
    assert outcome.free_run_error == pytest.approx(0.5e6, abs=0.02e6)
    assert any("free-running" in failure for failure in trim_logic.judge("nominal", NOMINAL, outcome))


def test_no_lock_fails_only_where_the_code_is_on_target():
    outcome = trim_logic.analyse(record(NOMINAL, STEPS, 48e-6, after=52e6), NOMINAL)
    assert any("not locked" in failure for failure in trim_logic.judge("nominal", NOMINAL, outcome))
    above = linear(55.0, 1.0)
    pinned = trim_logic.analyse(record(above, [(0, 0)], 48e-6, after=56e6), above)
    failures = trim_logic.judge("all_above", above, pinned)
    assert failures == ["pinned 0, expected 1"]


def test_done_that_never_rises_fails():
    with pytest.raises(trim_logic.BenchError, match="done never rose"):
        trim_logic.analyse(record(NOMINAL, STEPS, 1.0), NOMINAL)


def test_record_files(tmp_path):
    good = tmp_path / "record.txt"
    time = np.repeat(np.arange(2000) * 1e-9, 2)
    columns = [time] + [np.full(time.size, 0.5)] * (len(trim_logic.COLUMNS) - 1)
    np.savetxt(good, np.column_stack(columns), header=" ".join(trim_logic.COLUMNS), comments="")
    read = trim_logic.read_record(good)
    # repeated time points are dropped
    assert read["time"].size == 2000
    with pytest.raises(trim_logic.BenchError, match="missing"):
        trim_logic.read_record(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    lines = good.read_text().splitlines()
    lines[5] = lines[5][:30] + " ?"
    garbled.write_text("\n".join(lines))
    with pytest.raises(trim_logic.BenchError):
        trim_logic.read_record(garbled)
    lines[5] = " ".join(["nan"] * len(trim_logic.COLUMNS))
    garbled.write_text("\n".join(lines))
    with pytest.raises(trim_logic.BenchError, match="not finite"):
        trim_logic.read_record(garbled)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(good.read_text().splitlines()[:100]))
    with pytest.raises(trim_logic.BenchError, match="rows"):
        trim_logic.read_record(short)


DIP = trim_logic.CASES["msb_dip"]
DIP_STEPS = [(0, 16), (10e-6, 24), (18e-6, 20), (26e-6, 18), (34e-6, 17), (41e-6, 16)]


def test_the_dip_case_is_not_monotonic():
    steps = np.diff(DIP)
    assert steps[15] < 0 and np.all(np.delete(steps, 15) > 0)
    assert trim_logic.nearest_code(DIP) == 15
    assert DIP[16] < trim_logic.TARGET < DIP[15]


def test_a_listed_miss_within_the_residual_is_set_aside():
    outcome = trim_logic.analyse(record(DIP, DIP_STEPS, 48e-6), DIP)
    problems = trim_logic.judge("msb_dip", DIP, outcome)
    assert problems == ["code 16, nearest 15"]
    assert trim_logic.listed_miss("msb_dip", DIP, outcome, problems) == ([], True)
    # the same miss counts in a case that is not listed
    assert trim_logic.listed_miss("nominal", DIP, outcome, problems) == (problems, False)


def test_a_listed_miss_keeps_its_other_failures():
    outcome = trim_logic.analyse(record(DIP, DIP_STEPS, 48e-6, inj_early=20e-6), DIP)
    problems = trim_logic.judge("msb_dip", DIP, outcome)
    assert trim_logic.listed_miss("msb_dip", DIP, outcome, problems) == (["inj_en high before done"], True)


def test_a_listed_miss_beyond_the_residual_counts():
    outcome = trim_logic.analyse(record(DIP, [(0, 16), (10e-6, 20)], 48e-6), DIP)
    problems = trim_logic.judge("msb_dip", DIP, outcome)
    assert trim_logic.listed_miss("msb_dip", DIP, outcome, problems) == (problems, False)
    assert "code 20, nearest 15" in problems


def test_every_listed_miss_is_a_case():
    assert set(trim_logic.LISTED_MISSES) <= set(trim_logic.CASES)
