"""Known answers for benches/seq.py: a run that reached its summary gives figures whatever its
checks found; a run without a summary, or whose exit status disagrees with it, is an error."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import seq  # noqa: E402

PASS = "failures = 0\ncodes_checked = 16\n729 passed, 0 failed\n"
FAIL = "FAIL at 1 ns: word 0011\nfailures = 34\ncodes_checked = 5\n150 passed, 34 failed\n"


@pytest.fixture
def fake_make(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def use(stdout, code):
        monkeypatch.setattr(subprocess, "run", lambda *a, **k: subprocess.CompletedProcess(a, code, stdout, ""))
    return use


def test_passing_run_prints_its_figures(fake_make, capsys):
    fake_make(PASS, 0)
    assert seq.main() == 0
    assert capsys.readouterr().out == "failures = 0\ncodes_checked = 16\n"


def test_failing_checks_are_a_figure_not_a_crash(fake_make, capsys):
    fake_make(FAIL, 1)
    assert seq.main() == 0
    assert capsys.readouterr().out == "failures = 34\ncodes_checked = 5\n"


@pytest.mark.parametrize("stdout, code", [
    (PASS, 1),                                   # exit status disagrees with a clean summary
    (FAIL, 0),                                   # and with a failing one
    ("FATAL: tb_chebbiref_seq: timed out\n", 1),  # no summary: the run stopped
    ("failures = 0\ncodes_checked = 16\n", 0),   # summary without its closing line
])
def test_broken_runs_are_errors(fake_make, capsys, stdout, code):
    fake_make(stdout, code)
    assert seq.main() == 1
    assert capsys.readouterr().out == ""
