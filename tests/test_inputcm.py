"""Tests for the input common-mode record and the view that runs by hand simulate."""

import importlib.util
import os
import sys
from pathlib import Path

import pytest

from pulmira import MeasureError, spice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402


def _load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


inputcm = _load("inputcm")
BOUNDS = {"err_fs": 0.02, "cm_mv": 60.0}


def test_limits_come_from_the_locked_rows():
    assert inputcm.limits() == BOUNDS


def test_limits_missing_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "convert"\nmax = 0.02\n')
    with pytest.raises(MeasureError, match="no row cm"):
        inputcm.limits(path)


def test_rows_keep_failures_and_name_runs_in_the_project():
    folder = ROOT / "build/records/inputcm"
    results = {("slow", 0.65): {"err_fs": 0.0109, "cm_mv": 61.0, "power_uw": 19.1},
               ("tt", 0.65): {"err_fs": 0.0036, "cm_mv": 11.5, "power_uw": 37.66},
               ("slow", 0.55): {"err_fs": 0.021, "cm_mv": 24.5, "power_uw": 19.2},
               ("tt", 0.55): MeasureError(f"ngspice failed on {folder}/tt_cm0.55/plus/convert.sp: exit code 1")}
    lines = inputcm.rows(results, BOUNDS, folder)
    assert [(line["corner"], line["input_cm_v"]) for line in lines] == [("tt", "0.55"), ("tt", "0.65"),
                                                                        ("slow", "0.55"), ("slow", "0.65")]
    assert [line["status"] for line in lines[1:]] == ["met", "unmet: err_fs", "unmet: cm_mv"]
    assert lines[0]["status"] == "failed: ngspice failed on build/records/inputcm/tt_cm0.55/plus/convert.sp: exit code 1"
    assert lines[0]["err_fs"] == lines[0]["cm_mv"] == lines[0]["power_uw"] == ""
    assert lines[1]["power_uw"] == "37.66" and lines[1]["cm_mv"] == "11.50"
    assert all(line["run"].startswith("build/records/inputcm/") for line in lines)


def test_record_reads_back(tmp_path):
    path = tmp_path / "inputcm.csv"
    results = {("tt", 0.55): {"err_fs": 0.004, "cm_mv": 12.0, "power_uw": 37.0},
               ("tt", 0.65): MeasureError("timestep too small, see convert.log")}
    inputcm.write_csv(path, inputcm.rows(results, BOUNDS, tmp_path))
    runs = datasheet.read_inputcm(path, [{"name": "convert", "max": 0.02}, {"name": "cm", "max": 60}])
    assert runs == {("tt", 0.55): True, ("tt", 0.65): False}


# the view of a run by hand

def _tree(tmp_path, extracted=True, stale=False):
    (tmp_path / "signoff").mkdir()
    for name in ("pulmira.toml", "pulmira.limits.toml"):
        (tmp_path / "signoff" / name).write_text((ROOT / "signoff" / name).read_text())
    (tmp_path / "build/netlist").mkdir(parents=True)
    (tmp_path / "build/netlist/amp.spice").write_text(".subckt amp\n.ends\n")
    (tmp_path / "build/layout").mkdir()
    (tmp_path / "build/extracted").mkdir()
    layout = tmp_path / "build/layout/integ1_core.gds"
    core = tmp_path / "build/extracted/integ1_core.spice"
    layout.write_text("gds")
    if extracted:
        core.write_text("* integ1_core, extracted by Magic\n")
        os.utime(layout, (1000, 1000 if not stale else 3000))
        os.utime(core, (2000, 2000))
    return tmp_path


def test_view_takes_the_extracted_core_and_the_corner(tmp_path):
    root = _tree(tmp_path)
    environment = spice.signed_off_view(root, ["amp", "integ1_core"], "slow", tmp_path / "run")
    cells = Path(environment["SIGNOFF_NETLIST"]).read_text()
    assert f'"{root}/build/extracted/integ1_core.spice"' in cells
    assert f'"{root}/build/netlist/amp.spice"' in cells and "spice/integ1_core.spice" not in cells
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    assert "mos_ss" in header and "cap_wcs" in header and "res_wcs" in header
    assert ".temp -20" in header and ".param vdd=1.14" in header
    assert (environment["SIGNOFF_CORNER"], environment["SIGNOFF_VDD"], environment["SIGNOFF_TEMP"]) == ("slow", "1.14", "-20")


def test_view_typical_header_is_the_default_one(tmp_path):
    root = _tree(tmp_path)
    environment = spice.signed_off_view(root, ["integ1_core"], "tt", tmp_path / "run")
    text = Path(environment["SIGNOFF_HEADER"]).read_text()
    assert text.split("\n", 1)[1].strip() == spice.corner_header(spice.corner("tt", ROOT)).strip()
    assert "mos_tt" in text and ".param vdd=1.2" in text


@pytest.mark.parametrize("extracted, stale, reason", [(False, False, "missing"), (True, True, "older")])
def test_view_refuses_a_missing_or_stale_extraction(tmp_path, extracted, stale, reason):
    root = _tree(tmp_path, extracted, stale)
    with pytest.raises(MeasureError, match=reason):
        spice.signed_off_view(root, ["amp", "integ1_core"], "tt", tmp_path / "run")


def test_view_refuses_an_unknown_corner(tmp_path):
    root = _tree(tmp_path)
    with pytest.raises(MeasureError, match="no corner 'nocorner'"):
        spice.signed_off_view(root, ["amp"], "nocorner", tmp_path / "run")


# convert's own view by hand

convert = _load("convert")


def test_convert_view_says_what_it_simulates(tmp_path, monkeypatch):
    # view() sets the environment of the runs, so it gets a copy of its own here
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    monkeypatch.setattr(os, "environ", environment)
    calls = []

    def view(root, cells, corner, folder):
        calls.append((corner, "integ1_core" in cells))
        return {"SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                "SIGNOFF_VDD": "1.14"}

    monkeypatch.setattr(convert.spice, "signed_off_view", view)
    said = []
    convert.view("slow", tmp_path, say=lambda text, flush: said.append(text))
    assert calls == [("slow", True)]
    assert os.environ["SIGNOFF_VDD"] == "1.14"
    assert "slow corner" in said[0] and "build/extracted/integ1_core.spice" in said[0]


@pytest.mark.parametrize("header, corner, reason", [(None, "tt", "without SIGNOFF_HEADER"),
                                                    ("header.spice", "slow", "no corner")])
def test_convert_view_refuses_a_half_given_view(tmp_path, monkeypatch, header, corner, reason):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    if header:
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / header))
    else:
        monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError, match=reason):
        convert.view(corner, tmp_path, say=lambda text, flush: None)
