"""The key under which benches of one sign-off run share the model's parameter transient."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import parameters  # noqa: E402
from pulmira import MeasureError  # noqa: E402


def write_deck(folder, cells="r1 a b 1k", header=".param vdd=1.14\n.param din=0.3", title="* cells of bench model"):
    """A deck that includes a cell file, which includes a leaf by a relative path, and a header."""
    (folder / "leaves").mkdir(parents=True, exist_ok=True)
    (folder / "leaves/leaf.spice").write_text(f"{title}\n{cells}\n")
    (folder / "cells.spice").write_text('.include "leaves/leaf.spice"\n')
    (folder / "header.spice").write_text(header + "\n")
    return f'* params, din = 0\n.include "{folder}/cells.spice"\n.param din=0\n.include "{folder}/header.spice"\n.end\n'


def key(folder, **given):
    return parameters.deck_key(write_deck(folder, **given), folder)


def test_key_ignores_comments_and_the_headers_din(tmp_path):
    first = key(tmp_path / "a")
    assert key(tmp_path / "b", title="* cells of bench amp", header=".param vdd=1.14\n.param din=-0.3") == first
    # the included leaf's device is in the key, written out
    assert "r1 a b 1k" in first and "* cells" not in first


@pytest.mark.parametrize("given", [{"cells": "r1 a b 2k"}, {"header": ".param vdd=1.26\n.param din=0.3"}])
def test_key_follows_what_the_includes_hold(tmp_path, given):
    assert key(tmp_path / "b", **given) != key(tmp_path / "a")


def test_key_refuses_a_missing_include(tmp_path):
    text = write_deck(tmp_path)
    (tmp_path / "leaves/leaf.spice").unlink()
    with pytest.raises(MeasureError, match="missing"):
        parameters.deck_key(text, tmp_path)


def test_no_shared_store_outside_the_tool(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert parameters.shared_store(write_deck(tmp_path), tmp_path) is None
    # a run folder that is not the tool's OUT/spec/BENCH/RUN shares nothing
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out/convert/tt"))
    assert parameters.shared_store(write_deck(tmp_path), tmp_path) is None


def test_shared_store_lies_in_the_run_and_follows_the_key(tmp_path, monkeypatch):
    run = tmp_path / "out/spec/convert/tt_din_0.3"
    run.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    first = parameters.shared_store(write_deck(tmp_path / "a"), tmp_path / "a")
    again = parameters.shared_store(write_deck(tmp_path / "b", header=".param vdd=1.14\n.param din=-0.3"), tmp_path / "b")
    other = parameters.shared_store(write_deck(tmp_path / "c", cells="r1 a b 2k"), tmp_path / "c")
    assert first == again != other
    assert first.parent == tmp_path / "out/shared"


def test_fitting_sine_runs_crest_to_trough_over_the_fitted_clocks():
    def level(clock):
        return np.sin(2 * np.pi * parameters.FIT_FREQUENCY * clock * parameters.PERIOD + np.radians(parameters.FIT_PHASE))

    first = parameters.SETTLE + 1
    assert level(first) == pytest.approx(1.0, abs=1e-6)
    assert level(first + parameters.FIT) == pytest.approx(-1.0, abs=1e-6)
    # in band's neighbourhood, not the 40 kHz of one cycle in 64 clocks
    assert parameters.FIT_FREQUENCY == pytest.approx(16e3, rel=0.01)
    text = parameters.SINE.format(amplitude=0.5, frequency=parameters.FIT_FREQUENCY, phase=parameters.FIT_PHASE)
    assert text.count(f"{parameters.FIT_PHASE:.4f})") == 2
