import shutil
from pathlib import Path

import pytest

from wadtia import oplog

CASES = Path(__file__).resolve().parent / "cases" / "oplog"


def test_clean_runs_pass(capsys):
    assert oplog.main(["oplog", str(CASES / "clean")]) == 0
    assert "4 logs read" in capsys.readouterr().out


def test_fallback_names_its_log_alone(capsys):
    assert oplog.main(["oplog", str(CASES / "clean"), str(CASES / "fallback")]) == 1
    err = capsys.readouterr().err
    assert "slow_temp_-20/run.log" in err
    assert "slow_temp_85" not in err and "clean" not in err


def test_fallback_in_a_command_bench_deck_is_found(capsys):
    # the self-test's decks keep their own logs beside command.log
    assert oplog.main(["oplog", str(CASES / "command")]) == 1
    assert "selftest/fast/selftest_ramp.log" in capsys.readouterr().err


def test_gmin_stepping_that_converged_is_no_fallback(tmp_path):
    log = tmp_path / "ac" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                   "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert oplog.main(["oplog", str(tmp_path)]) == 0


@pytest.mark.parametrize("case", ["empty", "missing"])
def test_folder_without_a_run_log_fails(capsys, case):
    assert oplog.main(["oplog", str(CASES / "clean"), str(CASES / case)]) == 1
    assert case in capsys.readouterr().err


def test_unreadable_log_fails(tmp_path, capsys):
    shutil.copytree(CASES / "clean", tmp_path / "spec")
    (tmp_path / "spec" / "start" / "tt_temp_85").mkdir()
    (tmp_path / "spec" / "start" / "tt_temp_85" / "run.log").symlink_to(tmp_path / "gone.log")
    assert oplog.main(["oplog", str(tmp_path / "spec")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_no_folder_is_refused():
    assert oplog.main(["oplog"]) == 2
