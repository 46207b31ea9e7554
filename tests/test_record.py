import pytest

from fumir import record


def make_run(root, bench, run, text, log="command.log"):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_figures_read_name_equals_number():
    text = ("trim window: code 16 50.1 MHz\nbit_errors = 3\ndecision_margin_mv = -12.5\nnote = text\n"
            "gain_db             =  3.684899e+01\n")
    assert record.figures(text) == {"bit_errors": 3.0, "decision_margin_mv": -12.5, "gain_db": 36.84899}


def test_least_and_greatest_in_either_order():
    first = {("rx", "a"): {"margin": 10.0}, ("rx", "b"): {"margin": -4.0}}
    second = {("rx", "b"): {"margin": -4.0}, ("rx", "a"): {"margin": 10.0}}
    for results in (first, second):
        assert record.least(results, "margin") == (("rx", "b"), -4.0)
        assert record.greatest(results, "margin") == (("rx", "a"), 10.0)


def test_runs_of_a_folder(tmp_path):
    make_run(tmp_path, "rx", "tt_sample_1", "bit_errors = 0\n")
    make_run(tmp_path, "loops", "tt", "pm_cmfb1_deg = 60\n", log="run.log")
    found, unfinished = record.runs(tmp_path)
    assert found == {("loops", "tt"): {"pm_cmfb1_deg": 60.0}, ("rx", "tt_sample_1"): {"bit_errors": 0.0}}
    assert unfinished == []


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(record.RecordError):
        record.runs(tmp_path)


def test_a_garbled_run_is_listed_and_fails_the_page(tmp_path):
    make_run(tmp_path, "rx", "tt", "bit_errors = 0\n")
    make_run(tmp_path, "rx", "ss_cold", "trim window: code 16 50.1 MHz\nSegmentation fault\n")
    (tmp_path / "spec" / "table.md").write_text("| Row |\n")
    found, unfinished = record.runs(tmp_path)
    assert list(found) == [("rx", "tt")]
    assert unfinished == [("rx", "ss_cold", "figures missing, last line: Segmentation fault")]
    target = tmp_path / "page.rst"
    assert record.main([str(target), "Title", "make it", str(tmp_path)]) == 1
    assert "Segmentation fault" in target.read_text()


def test_a_figure_nobody_printed_fails():
    with pytest.raises(record.RecordError):
        record.least({("rx", "a"): {"margin": 1.0}}, "bit_errors")


def test_a_run_without_its_required_figure_is_unfinished(tmp_path):
    make_run(tmp_path, "rx", "tt", "preamp_extracted = 1\nbit_errors = 0\n")
    make_run(tmp_path, "rx", "tt_sample_1", "preamp_extracted = 1\ntrim window: code 16 50.1 MHz\n")
    found, unfinished = record.runs(tmp_path, {"rx": ["bit_errors"]})
    assert list(found) == [("rx", "tt")]
    assert unfinished == [("rx", "tt_sample_1", "figures missing, last line: trim window: code 16 50.1 MHz")]
