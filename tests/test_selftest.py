import pytest

from wadtia import selftest


def test_code_lines_set_each_bit():
    assert selftest.code_lines(0b1011) == [".param trim3=1 trim2=0 trim1=1 trim0=1"]
    assert selftest.code_lines(0b0100) == [".param trim3=0 trim2=1 trim1=0 trim0=0"]


@pytest.mark.parametrize("value, expected", [(None, None), ("1000", 8), ("0111", 7)])
def test_held_code(monkeypatch, value, expected):
    if value is None:
        monkeypatch.delenv(selftest.HOLD, raising=False)
    else:
        monkeypatch.setenv(selftest.HOLD, value)
    assert selftest.held_code() == expected


@pytest.mark.parametrize("value", ["8", "10000", "100", "10x0", ""])
def test_held_code_rejects(monkeypatch, value):
    monkeypatch.setenv(selftest.HOLD, value)
    with pytest.raises(selftest.RunError):
        selftest.held_code()


def test_code_goes_after_the_channel(tmp_path):
    selftest.write_deck(tmp_path, "bench/ac.sp", "header.spice", "cells.spice", selftest.code_lines(3))
    lines = (tmp_path / "ac.sp").read_text().splitlines()
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert lines[lines.index(f".include {selftest.CHANNEL}") + 1] == ".param trim3=0 trim2=0 trim1=1 trim0=1"


def test_deck_without_channel_refuses_a_code(tmp_path):
    with pytest.raises(selftest.RunError, match="cannot be set"):
        selftest.write_deck(tmp_path, "bench/sipm.spice", "header.spice", "cells.spice", selftest.code_lines(3))


def test_run_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert selftest.main() == 1
    assert "not set" in capsys.readouterr().err


def fake_root(tmp_path, cosim_text=None):
    root = tmp_path / "root"
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "bench").mkdir()
    (root / selftest.DESIGN).write_bytes(b"library")
    text = (selftest.ROOT / selftest.COSIM).read_text() if cosim_text is None else cosim_text
    (root / selftest.COSIM).write_text(text)
    folder = tmp_path / "run"
    folder.mkdir()
    return root, folder


def test_link_design_names_the_library_in_the_folder(tmp_path, monkeypatch):
    root, folder = fake_root(tmp_path)
    monkeypatch.setattr(selftest, "ROOT", root)
    selftest.link_design(folder)
    assert (folder / "wadtia_seq_cosim.so").resolve() == (root / selftest.DESIGN).resolve()
    cosim = (folder / "seq_cosim.spice").read_text()
    assert 'd_cosim simulation="./wadtia_seq_cosim.so"' in cosim
    assert "$ROOT" not in cosim


def test_link_design_without_library_fails(tmp_path, monkeypatch):
    root, folder = fake_root(tmp_path)
    (root / selftest.DESIGN).unlink()
    monkeypatch.setattr(selftest, "ROOT", root)
    with pytest.raises(selftest.RunError, match="make"):
        selftest.link_design(folder)


def test_link_design_with_another_library_path_fails(tmp_path, monkeypatch):
    root, folder = fake_root(tmp_path, '.model logic d_cosim simulation="$ROOT/build/rtl/other.so"\n')
    monkeypatch.setattr(selftest, "ROOT", root)
    with pytest.raises(selftest.RunError, match="does not name"):
        selftest.link_design(folder)


def test_ramp_deck_takes_the_code_and_the_local_cosim(tmp_path):
    assert "bench/selftest_ramp.sp" in selftest.DECKS
    selftest.write_deck(tmp_path, "bench/selftest_ramp.sp", "header.spice", "cells.spice", selftest.code_lines(11))
    lines = (tmp_path / "selftest_ramp.sp").read_text().splitlines()
    assert lines[lines.index(f".include {selftest.CHANNEL}") + 1] == ".param trim3=1 trim2=0 trim1=1 trim0=1"
    assert ".include seq_cosim.spice" in lines


def test_run_all_runs_every_deck_and_reports_a_failure(tmp_path, monkeypatch):
    ran = []

    def fake_run(folder, deck):
        ran.append(deck)
        if deck == "bench/bad.sp":
            raise selftest.RunError("ngspice on bad.sp printed 'error'")
        return ""

    monkeypatch.setattr(selftest, "run", fake_run)
    selftest.run_all(tmp_path, ("bench/a.sp", "bench/b.sp"))
    assert sorted(ran) == ["bench/a.sp", "bench/b.sp"]
    with pytest.raises(selftest.RunError, match="bad.sp"):
        selftest.run_all(tmp_path, ("bench/a.sp", "bench/bad.sp", "bench/c.sp"))
    assert ran.count("bench/c.sp") == 1
