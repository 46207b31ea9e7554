import pytest

from fumir import icarus


def test_figures_are_read():
    text = "case a: pass\nchecks = 1368\nunknown_outputs = 0\n"
    assert icarus.figures(text, ("checks", "unknown_outputs")) == {"checks": 1368, "unknown_outputs": 0}


def test_missing_figure_fails():
    with pytest.raises(icarus.IcarusError, match="unknown_outputs printed 0 times"):
        icarus.figures("checks = 1368\n", ("checks", "unknown_outputs"))


def test_repeated_figure_fails():
    with pytest.raises(icarus.IcarusError, match="printed 2 times"):
        icarus.figures("failures = 0\nfailures = 3\n", ("failures",))


def test_garbled_figure_fails():
    with pytest.raises(icarus.IcarusError):
        icarus.figures("unknown_outputs = x\n", ("unknown_outputs",))


def test_failed_compile_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; wire a = ; endmodule\n")
    with pytest.raises(icarus.IcarusError, match="iverilog failed"):
        icarus.compile_sources([source], tmp_path / "broken.vvp")


def test_testbench_without_finish_fails(tmp_path):
    source = tmp_path / "early.sv"
    source.write_text("module early; initial $display(\"failures = 0\"); endmodule\n")
    vvp = icarus.compile_sources([source], tmp_path / "early.vvp")
    with pytest.raises(icarus.IcarusError, match="finish"):
        icarus.simulate(vvp)
