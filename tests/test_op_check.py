# Operating-point check

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from record import check_operating_point

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "op_check.py"

CONVERGED = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 10001
"""

FALLBACK = """Warning: source stepping failed
Transient op started
Transient op finished successfully
No. of Data Rows : 10001
"""


def write_log(folder, text):
    (folder / "run.log").write_text(text)
    return folder


def test_converged_run_passes(tmp_path):
    check_operating_point(write_log(tmp_path, CONVERGED))


def test_transient_fallback_fails_with_its_line(tmp_path):
    with pytest.raises(RuntimeError, match=r"run.log:2: .*transient op"):
        check_operating_point(write_log(tmp_path, FALLBACK))


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        check_operating_point(tmp_path)


def test_script_exit_codes(tmp_path):
    good = write_log(tmp_path / "good", CONVERGED) if (tmp_path / "good").mkdir() is None else None
    bad = write_log(tmp_path / "bad", FALLBACK) if (tmp_path / "bad").mkdir() is None else None
    empty = tmp_path / "empty"
    empty.mkdir()
    for folder, expected in [(good, 0), (bad, 1), (empty, 1)]:
        print(f"op_check on {folder.name}, expecting exit {expected}")
        result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder)},
                                capture_output=True, text=True)
        assert result.returncode == expected, result.stderr


def test_script_without_run_folder_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], env={}, capture_output=True, text=True)
    assert result.returncode == 1
