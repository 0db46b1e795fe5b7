import subprocess
import sys
from pathlib import Path

import numpy as np

from cauxo import osc
from cauxo.plots import plot_osc_transient
from synthetic import osc_run

ROOT = Path(__file__).resolve().parent.parent
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def test_osc_plot_writes_a_png(tmp_path):
    osc_run(tmp_path / "osc.raw")
    plot = osc.load(tmp_path / "osc.raw")
    middles, amplitudes = plot_osc_transient(plot, tmp_path / "plots" / "osc.png", 1.8)
    assert (tmp_path / "plots" / "osc.png").read_bytes().startswith(PNG_SIGNATURE)
    assert 0.36 < np.median(amplitudes[middles > 20e-6]) < 0.38


def test_code_trace_follows_the_bits(tmp_path):
    plot = osc_run(tmp_path / "osc.raw", final_code=12)
    code = osc.code_trace(plot, 1.8)
    t = plot.scale
    assert code[0] == 31
    assert code[-1] == 12
    assert np.all(np.diff(code[t > 5e-6]) <= 0)


def test_plot_script(tmp_path):
    osc_run(tmp_path / "osc.raw")
    out = tmp_path / "osc_tt.png"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "osc_plot.py"),
                             "--raw", str(tmp_path / "osc.raw"), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes().startswith(PNG_SIGNATURE)

    result = subprocess.run([sys.executable, str(ROOT / "benches" / "osc_plot.py"),
                             "--raw", str(tmp_path / "none.raw"), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "cannot be read" in result.stderr
