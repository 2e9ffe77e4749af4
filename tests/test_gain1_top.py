# Tests of the gain-1 top from the tail's margin

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gain1_top  # noqa: E402

VCM = 1.5


def sweep(top, start=VCM, stop=3.0, step=0.002):
    """Inputs from vcm up, with a margin that falls through 0 V at top."""
    inp = np.arange(start, stop, step)
    margin = 0.3 * (top - inp) / (top - VCM)
    current = np.where(margin >= 0, 40e-6, 40e-6 * np.exp(margin / 0.05))
    return inp, np.full_like(inp, VCM), margin, -current


def test_top_where_the_margin_crosses_zero():
    result = gain1_top.tail_top(*sweep(2.113))
    print(f"    top {result['top']:.4f} V")
    assert result["top"] == pytest.approx(2.113, abs=1e-4)
    assert not result["sweep_end"]


@pytest.mark.parametrize("reverse", [False, True])
def test_sample_order_does_not_matter(reverse):
    columns = sweep(2.5)
    if reverse:
        columns = [column[::-1] for column in columns]
    assert gain1_top.tail_top(*columns)["top"] == pytest.approx(2.5, abs=1e-4)


def test_a_saturated_sweep_ends_at_its_end():
    result = gain1_top.tail_top(*sweep(4.0))
    assert result["sweep_end"]
    assert result["top"] == pytest.approx(2.998, abs=1e-3)


def test_a_tail_out_of_saturation_at_vcm_fails():
    inp, vcm, margin, current = sweep(2.1)
    with pytest.raises(ValueError, match="out of saturation at vcm"):
        gain1_top.tail_top(inp, vcm, margin - 1.0, current)


def test_columns_of_unequal_length_fail():
    inp, vcm, margin, current = sweep(2.1)
    with pytest.raises(ValueError, match="differ in length"):
        gain1_top.tail_top(inp, vcm, margin[:-1], current)


def test_script_fails_without_a_record(tmp_path):
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "gain1_top.py"), "--folder", str(tmp_path)],
                            capture_output=True, text=True, env=dict(os.environ))
    print(f"    exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
