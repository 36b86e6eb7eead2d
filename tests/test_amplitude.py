import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import amplitude  # noqa: E402
from pulmira.measure import MeasureError  # noqa: E402


def _bench(monkeypatch, tmp_path, stdout, write_params=True, failed=False):
    folder = tmp_path / "tt/spec/model/tt"

    def run(command, **options):
        folder.mkdir(parents=True, exist_ok=True)
        if write_params:
            (folder / "params.txt").write_text("c1 = 0.2\n")
        if failed:
            (folder / "model_failed.txt").write_text("carry out of range\n")
        # signoff sim exits 1 whenever a row is missed
        return subprocess.CompletedProcess(command, 1, stdout, "")

    monkeypatch.setattr(amplitude, "RUNS", tmp_path)
    monkeypatch.setattr(amplitude.subprocess, "run", run)


def test_a_bench_that_ran_through_is_used_though_a_row_missed(monkeypatch, tmp_path):
    _bench(monkeypatch, tmp_path, "model tt: c1=0.2, fit_excess=1.6, sndr_db=78.09\nrow model_fit, missed\n")
    assert amplitude.parameters("tt") == tmp_path / "tt/spec/model/tt/params.txt"


@pytest.mark.parametrize("stdout, write_params, failed", [
    ("row sndr, missed\n", True, False),
    ("model slow: sndr_db=73.3\n", True, False),
    ("model tt: sndr_db=78.09\n", False, False),
    ("model tt: sndr_db=0\n", True, True),
])
def test_a_bench_that_did_not_run_through_fails(monkeypatch, tmp_path, stdout, write_params, failed):
    _bench(monkeypatch, tmp_path, stdout, write_params, failed)
    with pytest.raises(MeasureError, match="model bench at tt failed"):
        amplitude.parameters("tt")
