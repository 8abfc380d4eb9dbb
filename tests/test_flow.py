import pytest

from wadtia import flow


def report_text(setup=(58.1847, 59.117), hold=(0.3482, 0.1169), drc=0, antenna=0):
    return (f"setup_slack_slow_ns = {setup[0]}\nhold_slack_slow_ns = {hold[0]}\n"
            f"setup_slack_fast_ns = {setup[1]}\nhold_slack_fast_ns = {hold[1]}\n"
            f"drc_violations = {drc}\nantenna_violations = {antenna}\n")


def test_report_takes_the_worst_corner_in_both_orders():
    figures = dict(flow.report(report_text()))
    assert figures["setup_slack_ns"] == 58.1847
    assert figures["hold_slack_ns"] == 0.1169
    figures = dict(flow.report(report_text(setup=(59.117, 58.1847), hold=(0.1169, 0.3482))))
    assert figures["setup_slack_ns"] == 58.1847
    assert figures["hold_slack_ns"] == 0.1169


def test_report_keeps_a_negative_slack():
    figures = dict(flow.report(report_text(hold=(0.2, -0.05))))
    assert figures["hold_slack_ns"] == -0.05


def test_report_adds_drc_and_antenna_violations():
    assert dict(flow.report(report_text(drc=3, antenna=2)))["violations"] == 5
    assert dict(flow.report(report_text(drc=0, antenna=1)))["violations"] == 1


@pytest.mark.parametrize("text", [
    "",
    report_text().replace("hold_slack_fast_ns = 0.1169\n", ""),
    report_text().replace("58.1847", "INF"),
    report_text().replace("58.1847", ""),
    report_text(drc="x"),
    report_text(antenna="1.5"),
    report_text() + "drc_violations = 0\n",
    report_text(setup=(1e30, 59.1)),
])
def test_report_rejects(text):
    with pytest.raises(flow.FlowError):
        list(flow.report(text))


def test_missing_flow_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert flow.main(["flow", str(tmp_path / "work")]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err
