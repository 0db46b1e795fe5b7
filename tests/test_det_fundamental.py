import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["benches/det.spice", "benches/det_block.spice", "benches/model_det.spice"]

# the bench's measurement, line for line
SOURCE_LINE = re.compile(r"^(B(xin|vcm)_(sin|cos) |Bwindow )")
CONTROL_LINE = re.compile(r"^(let t_from |let t_to |meas tran (xin|vcm)_(sin|cos)_integral |meas tran window_length |let a_gate |let vcm_ripple )")
FIGURE = re.compile(r"^(a_gate|vcm_ripple) = ([-+0-9.e]+)\s*$", re.MULTILINE)


def measurement(deck: Path) -> tuple[list[str], list[str]]:
    lines = [line.rstrip() for line in deck.read_text().splitlines()]
    sources = [line for line in lines if SOURCE_LINE.match(line)]
    control = [line for line in lines if CONTROL_LINE.match(line)]
    if len(sources) != 5 or len(control) != 9:
        raise ValueError(f"{deck}: {len(sources)} fundamental sources and {len(control)} measure lines, "
                         "expected 5 and 9")
    return sources, control


def run(tmp_path: Path, sources: list[str], control: list[str], amplitude: float, ripple: float,
        ripple_phase: float = 0.0, t_trip: float = 3.1e-6) -> dict[str, float]:
    """Known sine on xin about 0.9 V, vcm rippling about the same level, the bench's lines between."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = [
        "gate fundamental of a known sine with ripple on vcm",
        ".param f0=16e6",
        "Vcm_src vcm_src 0 0.9",
        f"Bvcm vcm 0 V = v(vcm_src) + {ripple}*sin(2*pi*f0*time + {ripple_phase})",
        f"Bdrive xin 0 V = v(vcm_src) + {amplitude}*sin(2*pi*f0*time + 0.4)",
        *sources,
        ".csparam period={1/f0}",
        ".option num_threads=1",
        ".control",
        "tran 1n 6u 0 3n",
        f"let t_trip = {t_trip}",
        *control,
        'echo "a_gate = $&a_gate"',
        'echo "vcm_ripple = $&vcm_ripple"',
        ".endc",
        ".end",
    ]
    (tmp_path / "fundamental.cir").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "fundamental.cir"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("ripple_phase", [0.4, 0.4 + math.pi, 0.4 + math.pi / 2])
def test_gate_amplitude_ignores_the_ripple_on_vcm(tmp_path, bench, ripple_phase):
    sources, control = measurement(ROOT / bench)
    figures = run(tmp_path, sources, control, amplitude=0.345, ripple=0.007, ripple_phase=ripple_phase)
    assert figures["a_gate"] == pytest.approx(0.345, abs=2e-4)
    assert figures["vcm_ripple"] == pytest.approx(0.007, abs=1e-4)


@pytest.mark.parametrize("bench", BENCHES)
def test_gate_amplitude_of_another_sine(tmp_path, bench):
    sources, control = measurement(ROOT / bench)
    figures = run(tmp_path, sources, control, amplitude=0.18, ripple=0.0)
    assert figures["a_gate"] == pytest.approx(0.18, abs=2e-4)
    assert figures["vcm_ripple"] == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("bench", BENCHES)
def test_amplitude_about_vcm_itself_misses_by_the_ripple(tmp_path, bench):
    """The same lines referred to the rippling vcm read the in-phase ripple low, which the case catches."""
    sources, control = measurement(ROOT / bench)
    about_vcm = [line.replace("v(xin)-v(vcm_src)", "v(xin)-v(vcm)") for line in sources]
    assert about_vcm != sources
    figures = run(tmp_path, about_vcm, control, amplitude=0.345, ripple=0.007, ripple_phase=0.4)
    assert figures["a_gate"] == pytest.approx(0.338, abs=2e-4)


@pytest.mark.parametrize("bench", BENCHES)
def test_window_past_the_run_gives_no_figure(tmp_path, bench):
    sources, control = measurement(ROOT / bench)
    figures = run(tmp_path, sources, control, amplitude=0.345, ripple=0.007, t_trip=7e-6)
    assert "a_gate" not in figures and "vcm_ripple" not in figures


def test_a_deck_without_the_measurement_is_refused(tmp_path):
    deck = tmp_path / "garbled.spice"
    text = (ROOT / BENCHES[0]).read_text()
    deck.write_text("\n".join(line for line in text.splitlines() if not line.startswith("Bvcm_cos")))
    with pytest.raises(ValueError, match="4 fundamental sources"):
        measurement(deck)


def test_the_three_benches_carry_the_same_measurement():
    lines = [measurement(ROOT / bench) for bench in BENCHES]
    assert all(pair == lines[0] for pair in lines[1:])
