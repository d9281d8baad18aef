import pytest

from cunris import runs


@pytest.fixture
def included(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* slow temp=-40\n.lib models.lib mos_ss\n.temp -40\n.param vdd=1.08\n")
    netlist.write_text("* cells\n.subckt core a b\n.ends core\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header


# DECK

def test_plain_run_has_no_checks(included):
    text = runs.deck(3, 0.6, run_ns=1.5, check_from_ns=None)
    assert "tran 0.1p 1.5n 0 0.1p" in text.splitlines()
    assert "stop when" not in text


def test_checks_run_to_the_last_window(included):
    lines = runs.deck(3, 0.6, run_ns=3.0, check_from_ns=0.8).splitlines()
    assert "stop when time > 0.8n" in lines
    assert "while check lt 22" in lines
    # the last check resumes to the end without a further stop
    assert "  if check lt 21" in lines


def test_every_run_writes_the_tank_nodes(included):
    assert "wrdata tank.txt v(xdut.tp) v(xdut.tn)" in runs.deck(0, 1.2).splitlines()


# SHARED RUNS

def test_key_ignores_a_setting_that_the_deck_overrides(included):
    cold = runs.run_key(runs.deck(7, 0.6, supply=1.2, temperature=27))
    included.write_text(included.read_text().replace("* slow temp=-40", "* slow temp=125")
                        .replace(".temp -40", ".temp 125"))
    assert runs.run_key(runs.deck(7, 0.6, supply=1.2, temperature=27)) == cold


def test_key_follows_a_setting_that_the_deck_keeps(included):
    cold = runs.run_key(runs.deck(7, 0.0))
    included.write_text(included.read_text().replace(".temp -40", ".temp 125"))
    assert runs.run_key(runs.deck(7, 0.0)) != cold


def test_key_follows_the_netlist(included, monkeypatch, tmp_path):
    before = runs.run_key(runs.deck(0, 0.0))
    netlist = tmp_path / "other.spice"
    netlist.write_text("* cells\n.subckt core a b\nr1 a b 1\n.ends core\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert runs.run_key(runs.deck(0, 0.0)) != before


def setting(tmp_path, bench, name):
    folder = tmp_path / "run" / "spec" / bench / name
    folder.mkdir(parents=True)
    return folder


def test_second_identical_run_is_copied(included, tmp_path):
    text = runs.deck(0, 0.0)
    first = setting(tmp_path, "band", "slow_temp_-40") / "code0_low"
    first.mkdir()
    with runs.shared(first.parent, text, first) as reused:
        assert not reused
        (first / "run.txt").write_text("time v(lop) v(lon)\n0 0 0\n")
    second = setting(tmp_path, "model", "slow") / "code0_tune0"
    second.mkdir()
    with runs.shared(second.parent, text, second) as reused:
        assert reused
    assert (second / "run.txt").read_text() == (first / "run.txt").read_text()
    assert str(first) in (second / "source.txt").read_text()


def test_failed_run_is_not_kept(included, tmp_path):
    text = runs.deck(0, 0.0)
    first = setting(tmp_path, "band", "tt_temp_27") / "code0_low"
    first.mkdir()
    with pytest.raises(runs.SimulationError):
        with runs.shared(first.parent, text, first):
            raise runs.SimulationError("ngspice failed")
    again = setting(tmp_path, "model", "tt") / "code0_tune0"
    again.mkdir()
    with runs.shared(again.parent, text, again) as reused:
        assert not reused


def test_folder_outside_a_signoff_run_is_not_shared(included, tmp_path):
    folder = tmp_path / "scratch"
    folder.mkdir()
    with runs.shared(folder, runs.deck(0, 0.0), folder) as reused:
        assert not reused
    assert not (tmp_path / "shared_runs").exists()


def test_tank_swing_is_checked_only_where_it_is_read(included):
    assert "tank_drift" not in runs.deck(0, 0.0)
    assert "tank_drift" in runs.deck(0, 0.0, tank=True)
