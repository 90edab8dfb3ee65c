import importlib.util
from pathlib import Path

import pytest

from luslatch import spice

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "stub_comparator.spice"
_spec = importlib.util.spec_from_file_location("offset_fixed_inputs", ROOT / "benchmarks" / "offset_fixed_inputs.py")
offset_fixed_inputs = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(offset_fixed_inputs)


def stub_run_folder(folder, offset, sense=1):
    params = {"stub_tdp": 150e-12, "stub_tdn": 150e-12, "stub_sense": sense, "stub_offset": offset,
              "stub_rest": 0, "stub_noise": 0, "stub_memory": 0, "stub_leak": 1e15, "stub_cck": 1e-18,
              "stub_first": 0}
    deck = "* offset on the stand-in comparator\n" + spice.header("tt", 1.8, params=params)
    deck += (ROOT / "cells" / "clockgen.spice").read_text()
    deck += STUB.read_text() + spice.bench_body(ROOT / "benches" / "offset.sp")
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    return folder


def test_halving_reads_the_stand_in_offset(tmp_path, monkeypatch):
    # 8 halvings leave 0.4 mV, enough for the search logic at fewer runs
    monkeypatch.setattr(offset_fixed_inputs, "HALVINGS", 8)
    deck, devices = offset_fixed_inputs.load(stub_run_folder(tmp_path / "sample", -7.3e-3))
    offset, runs = offset_fixed_inputs.halve(deck, devices, tmp_path / "halving")
    assert offset == pytest.approx(-7.3, abs=0.2)
    assert len(runs) == 10


def test_halving_with_wrong_sense_fails(tmp_path):
    deck, devices = offset_fixed_inputs.load(stub_run_folder(tmp_path / "sample", 3e-3, sense=-1))
    with pytest.raises(offset_fixed_inputs.SearchError):
        offset_fixed_inputs.halve(deck, devices, tmp_path / "halving")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        offset_fixed_inputs.load(tmp_path / "absent")
