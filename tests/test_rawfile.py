import tempfile
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cases import make_raw
from cauxo.rawfile import Plot, RawFileError, Variable, canonical_name, read_plot, read_raw, write_raw

DECKS = Path(__file__).resolve().parent / "cases"
CASES = Path(tempfile.mkdtemp(prefix="cauxo_raw_cases_"))
make_raw.write_cases(CASES)


def _check_tiny_tran(plot):
    assert plot.plotname == "Transient Analysis"
    assert plot.flags == ["real"]
    assert plot.names == ["time", "v(a)", "v(b)", "v(mid)", "i(vsup)"]
    t = plot["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(1e-6)
    assert np.allclose(plot["v(a)"], 0.9 + 0.37 * np.sin(2 * np.pi * 1e6 * t), atol=1e-9)
    assert np.allclose(plot["v(mid)"], 1.2, atol=1e-9)

    # current into the + node of vsup: 1.8 V over 3 kOhm leaves the source
    assert np.allclose(plot["i(vsup)"], -0.6e-3, rtol=1e-6)


def _check_tiny_ac(plot):
    assert plot.plotname == "AC Analysis"
    assert plot.is_complex
    frequency = plot.scale
    assert frequency.dtype == float
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e9)
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-12)
    assert np.allclose(plot["v(b)"], expected, rtol=1e-6)


# ngspice's own files

def test_binary_file_with_two_plots():
    tran, ac = read_raw(CASES / "tiny_binary.raw")
    _check_tiny_tran(tran)
    _check_tiny_ac(ac)
    assert ac.names == ["frequency", "v(b)", "i(vsup)"]
    assert "make_raw.py" in tran.title


def test_ascii_file_with_two_plots():
    tran, ac = read_raw(CASES / "tiny_ascii.raw")
    _check_tiny_tran(tran)
    _check_tiny_ac(ac)


def test_binary_and_ascii_agree():
    binary = read_plot(CASES / "tiny_binary.raw")
    text = read_plot(CASES / "tiny_ascii.raw")
    for name in binary.names:
        assert np.allclose(binary[name], text[name], rtol=1e-13, atol=1e-20)


def test_read_plot_picks_by_analysis():
    assert read_plot(CASES / "tiny_binary.raw", "ac").plotname == "AC Analysis"
    with pytest.raises(RawFileError, match="no 'noise' plot"):
        read_plot(CASES / "tiny_binary.raw", "noise")


def test_installed_ngspice_writes_what_the_reader_expects(tmp_path):
    """Runs the committed deck through the ngspice on PATH; a missing ngspice fails."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(DECKS / "tiny.cir", tmp_path)
    subprocess.run(["ngspice", "-b", "tiny.cir"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    for name in ("tiny_binary.raw", "tiny_ascii.raw"):
        fresh = read_raw(tmp_path / name)
        committed = read_raw(CASES / name)
        assert [p.names for p in fresh] == [p.names for p in committed]
        _check_tiny_tran(fresh[0])
        _check_tiny_ac(fresh[1])


# Names

@pytest.mark.parametrize("asked, stored", [
    ("v(a)", "v(a)"), ("a", "v(a)"), ("V(A)", "v(a)"), ("MID", "v(mid)"),
    ("i(vsup)", "i(vsup)"), ("I(VSUP)", "i(vsup)"), ("vsup#branch", "i(vsup)"),
])
def test_vector_lookup_tolerates_spelling(asked, stored):
    plot = read_plot(CASES / "tiny_binary.raw")
    assert plot.find(asked) == stored
    assert plot.vector(asked) is plot.vectors[stored]


def test_missing_vector_names_what_is_there():
    plot = read_plot(CASES / "tiny_binary.raw")
    assert "xin" not in plot
    with pytest.raises(KeyError, match="no vector 'v\\(xin\\)'.*v\\(mid\\)"):
        plot["v(xin)"]


def test_canonical_names():
    assert canonical_name(" V(Xdut.X1.N) ") == "xdut.x1.n"
    assert canonical_name("vsup#branch") == canonical_name("i(vsup)")
    assert canonical_name("v(a,b)") == "v(a,b)"


# Damaged files

@pytest.mark.parametrize("name, reason", [
    ("tiny_cut_data.raw", "binary data is cut short: 1000 of 2360 bytes, 25 of 59 points"),
    ("tiny_cut_header.raw", "file ends inside the variable list"),
    ("tiny_bad_header.raw", "bad points count '5x9'"),
    ("tiny_bad_number.raw", "line 35: bad number '9.001771092408727q-01'"),
])
def test_damaged_case_fails_clearly(name, reason):
    with pytest.raises(RawFileError) as caught:
        read_raw(CASES / name)
    message = str(caught.value)
    assert message.startswith(str(CASES / name))
    assert reason in message


def test_cut_in_the_second_plot_fails(tmp_path):
    data = (CASES / "tiny_binary.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-8])
    with pytest.raises(RawFileError, match="cut short"):
        read_raw(cut)
    cut.write_bytes(data[: data.rindex(b"Title:") + 30])
    with pytest.raises(RawFileError, match="file ends inside the header"):
        read_raw(cut)


def test_cut_ascii_values_fail(tmp_path):
    text = (CASES / "tiny_ascii.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: text.index(" 40\t")])
    with pytest.raises(RawFileError, match="ends inside the values \\(point 40 of 59\\)"):
        read_raw(cut)


def test_trailing_bytes_fail(tmp_path):
    extra = tmp_path / "extra.raw"
    extra.write_bytes((CASES / "tiny_binary.raw").read_bytes() + b"\x01\x02\x03")
    with pytest.raises(RawFileError, match="unexpected bytes after plot 2"):
        read_raw(extra)


@pytest.mark.parametrize("old, new, reason", [
    (b"Title:", b"Tilte:", "expected 'Title:'"),
    (b"Flags: real", b"Flags: rael", "neither real nor complex"),
    (b"No. Variables: 5", b"No. Variables: 4", "expected 'Binary:' or 'Values:'"),
    (b"\t2\tv(b)\tvoltage", b"\t2\tv(b)", "expected variable 2"),
    (b"Plotname: Transient Analysis\n", b"Plotname Transient Analysis\n", "without a colon"),
    (b"Plotname:", b"Plotnom:", "unknown header line"),
])
def test_garbled_header_fails(tmp_path, old, new, reason):
    data = (CASES / "tiny_binary.raw").read_bytes()
    assert old in data
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError, match=reason):
        read_raw(bad)


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(RawFileError, match="cannot be read"):
        read_raw(tmp_path / "nothing.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw")


# Writer

@pytest.mark.parametrize("binary", [True, False])
def test_write_then_read_round_trip(tmp_path, binary):
    t = np.linspace(0, 1e-6, 11)
    tran = Plot("round trip", "Transient Analysis", ["real"],
                [Variable("time", "time"), Variable("v(xin)", "voltage"), Variable("i(vsup)", "current")],
                {"time": t, "v(xin)": 0.9 + t * 1e5, "i(vsup)": -t})
    f = np.array([1e6, 1e7])
    ac = Plot("round trip", "AC Analysis", ["complex"],
              [Variable("frequency", "frequency", "grid=3"), Variable("v(xout)", "voltage")],
              {"frequency": f, "v(xout)": np.array([1 - 2j, 0.5 + 0.25j])})
    path = tmp_path / "round.raw"
    write_raw(path, [tran, ac], binary=binary)
    back = read_raw(path)
    assert [p.plotname for p in back] == ["Transient Analysis", "AC Analysis"]
    assert np.array_equal(back[0]["xin"], tran["v(xin)"])
    assert np.array_equal(back[1]["v(xout)"], ac["v(xout)"])
    assert back[1].variables[0].extra == "grid=3"
