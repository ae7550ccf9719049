# ==============================================================================
# test_bench_data_source.py    CKD limit of the launching flip-flop
# ==============================================================================

from pathlib import Path

import pytest

from apasync_bench.data_source import CELL, LIBRARIES, launch_limit
from apasync_meas import MeasError

NS = 1e-9
CASE = Path(__file__).resolve().parent / "cases" / "meas_liberty_pulse.lib"


def kit(root, voltages):
    folder = root / LIBRARIES
    folder.mkdir(parents=True)
    for name, voltage in voltages.items():
        text = CASE.read_text().replace("test_dff", CELL)
        (folder / name).write_text(text.replace("nom_voltage : 1.1;", f"nom_voltage : {voltage};"))
    return root


def test_limit_comes_from_the_library_at_the_supply(tmp_path, monkeypatch):
    root = kit(tmp_path, {"low.lib": 1.08, "high.lib": 1.32})
    monkeypatch.setenv("PDK_ROOT", str(root))
    path, limit = launch_limit(1.08)
    assert path.name == "low.lib"
    assert limit.at(0.2 * NS) == pytest.approx(0.29 * NS)


def test_no_library_at_the_supply_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit(tmp_path, {"low.lib": 1.08})))
    with pytest.raises(MeasError, match="0 libraries at 1.2 V"):
        launch_limit(1.2)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasError, match="PDK_ROOT"):
        launch_limit(1.08)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasError):
        launch_limit(1.08)
