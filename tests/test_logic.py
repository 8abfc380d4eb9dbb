import shutil

import pytest

from wadtia import logic

LOG = """FAIL 4090 ns, normal run: pd inj done 010, model 000
checks = 43632
failures = 1
rtl/wadtia_seq_tb.sv:297: $finish called at 2172880000 (1ps)
"""


def test_summary_reads_counts_in_order():
    assert logic.summary(LOG, ("checks", "failures")) == [43632, 1]
    assert logic.summary(LOG, ("failures", "checks")) == [1, 43632]


@pytest.mark.parametrize("text", [
    "checks = 10\n",                                 # no failures line
    "checks = 10\nfailures = \n",                    # empty
    "checks = 10\nfailures = x\n",                   # not a number
    "checks = 10\nfailures = -1\n",                  # negative
    "checks = 10\nfailures = 0.5\n",                 # not a count
    "checks = 10\nfailures = 0\nfailures = 0\n",     # twice
    "checks = 10\n failures = 0\n",                  # not at line start
    "",
])
def test_summary_rejects(text):
    with pytest.raises(logic.LogicError):
        logic.summary(text, ("checks", "failures"))


def test_clean_design_passes(tmp_path):
    top, sources, names = logic.BENCHES[0]
    figures = logic.run(tmp_path, top, sources, names)
    assert figures["failures"] == 0 and figures["checks"] > 1000
    top, sources, names = logic.BENCHES[1]
    assert logic.run(tmp_path, top, sources, names)["unknown_outputs"] == 0


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"failures = 0\") end endmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog"):
        logic.run(tmp_path, "broken", (str(broken),), ("failures",))


def test_missing_summary_fails(tmp_path):
    quiet = tmp_path / "quiet.sv"
    quiet.write_text("module quiet; initial $display(\"checks = 3\"); endmodule\n")
    with pytest.raises(logic.LogicError, match="failures"):
        logic.run(tmp_path, "quiet", (str(quiet),), ("checks", "failures"))


def test_fatal_fails(tmp_path):
    fatal = tmp_path / "fatal.sv"
    fatal.write_text("module fatal; initial begin $display(\"failures = 0\"); $fatal(1, \"stop\"); end endmodule\n")
    with pytest.raises(logic.LogicError, match="exited"):
        logic.run(tmp_path, "fatal", (str(fatal),), ("failures",))


def test_fail_lines_with_zero_count_fail(tmp_path):
    liar = tmp_path / "liar.sv"
    liar.write_text("module liar; initial begin $display(\"FAIL 1 ns\"); $display(\"failures = 0\"); end endmodule\n")
    with pytest.raises(logic.LogicError, match="FAIL"):
        logic.run(tmp_path, "liar", (str(liar),), ("failures",))


def test_missing_tool_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert shutil.which("iverilog") is None
    assert logic.main(["logic", str(tmp_path)]) == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err
