import shutil
from pathlib import Path

from agc_primitives.build import main

RECORDS = Path(__file__).parent / "cases" / "records"


def run(capsys, *argv):
    status = main(list(argv))
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_good_record_writes_both_views(tmp_path, capsys):
    status, out, _ = run(capsys, str(RECORDS / "good_pair_n_2x6.toml"), "--out", str(tmp_path))
    assert status == 0
    assert (tmp_path / "gds" / "good_pair_n_2x6.gds").stat().st_size > 0
    assert (tmp_path / "netlist" / "good_pair_n_2x6.spice").read_text().startswith("* good_pair_n_2x6")
    assert not list(tmp_path.rglob(".part-*"))


def test_bad_record_writes_nothing(tmp_path, capsys):
    status, out, err = run(capsys, str(RECORDS / "bad_unequal_rows.toml"), "--out", str(tmp_path / "out"))
    assert status == 2
    assert not (tmp_path / "out").exists()
    assert len(err.strip().splitlines()) == 1
    assert "bad_unequal_rows.toml: row 2" in err
    assert "Traceback" not in err


def test_one_bad_record_in_a_folder_stops_the_whole_build(tmp_path, capsys):
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(RECORDS / "good_pair_n_2x6.toml", cells / "a_good.toml")
    shutil.copy(RECORDS / "bad_unknown_character.toml", cells / "b_bad.toml")
    status, out, err = run(capsys, "--cells", str(cells), "--out", str(tmp_path / "out"))
    assert status == 2
    assert "b_bad.toml: row 2, column 4" in err
    assert not (tmp_path / "out").exists()


def test_missing_record_is_refused(tmp_path, capsys):
    status, _, err = run(capsys, str(tmp_path / "nothing.toml"), "--out", str(tmp_path / "out"))
    assert status == 2
    assert "nothing.toml" in err and len(err.strip().splitlines()) == 1
    assert not (tmp_path / "out").exists()
