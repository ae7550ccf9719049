# ==============================================================================
# test_bench_decks.py          decks of the command benches
# ==============================================================================

import pytest

from apasync_bench import decks
from apasync_meas import MeasError


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* corner header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


def test_deck_holds_title_header_cells_and_parts_in_order(tmp_path, signoff_files):
    header, netlist = signoff_files
    deck = decks.write_deck(tmp_path, "step", "apasync step", ("benches/step.sp",))
    lines = deck.read_text().splitlines()
    assert lines[0] == "apasync step"
    assert lines[1:4] == [f".include {header}", f".include {netlist}",
                          f".include {decks.ROOT / 'benches/step.sp'}"]
    assert lines[-1] == ".end"


def test_deck_without_the_header_fails(tmp_path, signoff_files, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(MeasError, match="SIGNOFF_HEADER is not set"):
        decks.write_deck(tmp_path, "step", "apasync step", ())


def test_deck_with_a_missing_part_fails(tmp_path, signoff_files):
    with pytest.raises(MeasError, match="does not exist"):
        decks.write_deck(tmp_path, "step", "apasync step", ("benches/nothing.sp",))


@pytest.mark.parametrize("line", ["Error: unknown subckt: xdut apasync",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
                                  "Note: Transient op started"])
def test_log_with_a_failure_fails(tmp_path, line):
    (tmp_path / "step.log").write_text(f"Circuit: apasync step\n{line}\n")
    with pytest.raises(MeasError, match="step.log:2"):
        decks.check_log(tmp_path / "step.log")


def test_clean_log_passes(tmp_path):
    (tmp_path / "step.log").write_text("Note: Starting dynamic gmin stepping\n"
                                       "Note: Dynamic gmin stepping completed\n")
    decks.check_log(tmp_path / "step.log")


def test_simulation_writes_its_output_and_log(tmp_path, signoff_files):
    log = decks.simulate(tmp_path, "divider", "apasync divider",
                         ("tests/cases/deck_divider.sp",), ("divider.txt",))
    assert log == tmp_path / "divider.log"
    assert float((tmp_path / "divider.txt").read_text().split()[-1]) == pytest.approx(0.6)


def test_simulation_that_misses_an_output_fails(tmp_path, signoff_files):
    with pytest.raises(MeasError, match="wrote no step.txt"):
        decks.simulate(tmp_path, "divider", "apasync divider",
                       ("tests/cases/deck_divider.sp",), ("divider.txt", "step.txt"))


def test_empty_deck_fails_on_the_exit_status(tmp_path, signoff_files):
    with pytest.raises(MeasError, match="ngspice exited"):
        decks.simulate(tmp_path, "empty", "apasync empty", (), ())
