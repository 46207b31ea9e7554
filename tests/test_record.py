import pytest

from fumir import record


def make_run(root, bench, run, text, log="command.log"):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_figures_read_name_equals_number():
    text = "trim window: code 16 50.1 MHz\nbit_errors = 3\ndecision_margin_mv = -12.5\nnote = text\n"
    assert record.figures(text) == {"bit_errors": 3.0, "decision_margin_mv": -12.5}


def test_least_and_greatest_in_either_order():
    first = {("rx", "a"): {"margin": 10.0}, ("rx", "b"): {"margin": -4.0}}
    second = {("rx", "b"): {"margin": -4.0}, ("rx", "a"): {"margin": 10.0}}
    for results in (first, second):
        assert record.least(results, "margin") == (("rx", "b"), -4.0)
        assert record.greatest(results, "margin") == (("rx", "a"), 10.0)


def test_runs_of_a_folder(tmp_path):
    make_run(tmp_path, "rx", "tt_sample_1", "bit_errors = 0\n")
    make_run(tmp_path, "loops", "tt", "pm_cmfb1_deg = 60\n", log="run.log")
    assert record.runs(tmp_path) == {("loops", "tt"): {"pm_cmfb1_deg": 60.0}, ("rx", "tt_sample_1"): {"bit_errors": 0.0}}


def test_garbled_or_missing_runs_fail(tmp_path):
    with pytest.raises(record.RecordError):
        record.runs(tmp_path)
    make_run(tmp_path, "rx", "tt", "Segmentation fault\n")
    with pytest.raises(record.RecordError):
        record.runs(tmp_path)


def test_a_figure_nobody_printed_fails():
    with pytest.raises(record.RecordError):
        record.least({("rx", "a"): {"margin": 1.0}}, "bit_errors")
