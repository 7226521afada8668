# =============================================================================
# test_raw.py   ngspice raw file reader
# =============================================================================
import numpy as np
import pytest

from meas import RawError, read_raw
from rawfile import sine, write_raw

CASES = __import__("pathlib").Path(__file__).parent / "cases"


@pytest.mark.parametrize("binary", [True, False])
def test_reads_back_real_data(tmp_path, binary):
    t = np.linspace(0, 1e-6, 501)
    path = tmp_path / "tran.raw"
    write_raw(path, {"time": t, "v(out)": sine(t, 0.25)}, binary=binary)
    plot = read_raw(path)[0]
    assert plot.name == "Transient Analysis"
    np.testing.assert_allclose(plot["v(out)"], sine(t, 0.25), rtol=0, atol=1e-12)
    np.testing.assert_allclose(plot["TIME"], t)


@pytest.mark.parametrize("binary", [True, False])
def test_reads_back_complex_data(tmp_path, binary):
    f = np.logspace(5, 9, 41)
    h = 1 / (1 + 1j * f / 20e6)
    path = tmp_path / "ac.raw"
    write_raw(path, {"frequency": f.astype(complex), "v(limp)": h}, "AC Analysis", binary)
    plot = read_raw(path)[0]
    assert plot.complex
    np.testing.assert_allclose(plot["v(limp)"], h, rtol=1e-12)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


def test_truncated_binary_fails(tmp_path):
    t = np.linspace(0, 1e-6, 200)
    path = tmp_path / "cut.raw"
    write_raw(path, {"time": t, "v(out)": sine(t, 1.0)})
    blob = path.read_bytes()
    path.write_bytes(blob[:-100])
    with pytest.raises(RawError, match="cut short"):
        read_raw(path)


def test_truncated_ascii_fails(tmp_path):
    t = np.linspace(0, 1e-6, 50)
    path = tmp_path / "cut.raw"
    write_raw(path, {"time": t, "v(out)": sine(t, 1.0)}, binary=False)
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:40]) + "\n")
    with pytest.raises(RawError, match="cut short"):
        read_raw(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes((CASES / "garbled_header.txt").read_bytes())
    with pytest.raises(RawError):
        read_raw(path)


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "number.raw"
    path.write_bytes((CASES / "garbled_number.txt").read_bytes())
    with pytest.raises(RawError, match="garbled"):
        read_raw(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(path)


def test_unknown_vector_fails(tmp_path):
    t = np.linspace(0, 1e-6, 10)
    path = tmp_path / "tran.raw"
    write_raw(path, {"time": t, "v(out)": t})
    with pytest.raises(RawError, match="no vector"):
        read_raw(path)[0]["v(rssi)"]
