# =============================================================================
# test_post.py   testbench post scripts on synthetic raw files
# =============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import dbm_to_peak
from meas.benches import sweep_window_end
from rawfile import sine, write_raw

POST = Path(__file__).resolve().parents[1] / "benches" / "post.py"
LEVELS = list(range(-75, -10, 5))


def run_post(bench, directory):
    result = subprocess.run([sys.executable, str(POST), bench, "--dir", str(directory)],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = float(value)
    return result, figures


# ---- sweep --------------------------------------------------------------------

def write_sweep(directory, law, amplitude=lambda level: 0.6, noise_density=0.0, drop=None):
    """Staircase raw file as the sweep deck writes it, with the readings law(level)."""
    t = np.linspace(0, 53e-6, 106001)
    target = np.zeros_like(t)
    gain = np.zeros_like(t)
    start = 0.0
    for index, level in enumerate(LEVELS):
        end = sweep_window_end(index)
        held = (t >= start) & (t <= end)
        target[held] = law(level)
        gain[held] = amplitude(level)
        start = end
    # first-order settling toward each level, plus 20 MHz ripple
    rssi = np.zeros_like(t)
    for k in range(1, t.size):
        rssi[k] = rssi[k - 1] + (target[k] - rssi[k - 1]) * (1 - math.exp(-(t[k] - t[k - 1]) / 0.4e-6))
    rssi += 1e-3 * np.sin(2 * np.pi * 20e6 * t)
    out = gain / 2 * np.sin(2 * np.pi * 10e6 * t)
    columns = {"time": t, "v(rssi)": rssi, "v(limp)": out, "v(limn)": -out}
    if drop:
        del columns[drop]
    write_raw(directory / "sweep.raw", columns)
    write_noise_spectrum(directory, "sweep_noise.raw", "sweep_gain.raw", noise_density)


def write_noise_spectrum(directory, noise_name, gain_name, density, gain=1e4):
    """Flat input noise of density over 5 to 30 MHz (25 MHz) behind a flat gain."""
    frequency = np.linspace(1e5, 1e9, 100001)
    band = (frequency > 5e6) & (frequency < 30e6)
    write_raw(directory / noise_name,
              {"frequency": frequency, "inoise_spectrum": np.full_like(frequency, density),
               "onoise_spectrum": np.where(band, density * gain, 0.0)}, "Noise Spectral")
    write_raw(directory / gain_name,
              {"frequency": frequency.astype(complex),
               "v(limp)": np.full(frequency.size, gain / 2 + 0j),
               "v(limn)": np.full(frequency.size, -gain / 2 + 0j)}, "AC Analysis")


def test_sweep_of_a_known_law(tmp_path):
    bump = {-45: 0.004}
    write_sweep(tmp_path, lambda level: 0.01 * (level + 100) + bump.get(level, 0.0))
    result, figures = run_post("sweep", tmp_path)
    assert result.returncode == 0, result.stderr
    levels = np.arange(-70, -15, 5, dtype=float)
    readings = 0.01 * (levels + 100) + np.where(levels == -45, 0.004, 0.0)
    fit = np.polyfit(levels, readings, 1)
    expected = np.max(np.abs(readings - np.polyval(fit, levels))) / fit[0]
    assert figures["err_silent_db"] == pytest.approx(expected, abs=0.01)
    assert figures["err_db"] == pytest.approx(expected, abs=0.01)
    assert figures["slope_mv_db"] == pytest.approx(10.0, abs=0.05)
    assert figures["lim_var_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["ripple_db"] == pytest.approx(0.2, abs=0.02)
    assert figures["rssi_m20_v"] == pytest.approx(0.8, abs=2e-3)
    assert figures["rssi_m75_v"] == pytest.approx(0.25, abs=2e-3)
    # 50 mV step with a 0.4 us time constant, into 1 mV: 0.4 us * ln(50) after the step
    assert figures["settle_us"] == pytest.approx(0.4 * math.log(50), abs=0.15)


def test_sweep_noise_lifts_the_low_end(tmp_path):
    # 6.4 nV/rtHz over 25 MHz is 32 uV rms: about 0.8 dB of lift at -70 dBm
    write_sweep(tmp_path, lambda level: 0.01 * (level + 100), noise_density=6.4e-9)
    result, figures = run_post("sweep", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["vn_rms_uv"] == pytest.approx(32.0, rel=1e-3)
    assert figures["err_silent_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["lift_m70_db"] == pytest.approx(10 * math.log10(1 + (32e-6 / 70.71e-6) ** 2),
                                                   abs=0.02)
    assert 0.35 < figures["err_db"] < 0.55


def test_sweep_limiter_spread(tmp_path):
    write_sweep(tmp_path, lambda level: 0.01 * (level + 100),
                amplitude=lambda level: 0.6 * 10 ** ((0.5 if level == -30 else 0.0) / 20))
    result, figures = run_post("sweep", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["lim_var_db"] == pytest.approx(0.5, abs=0.01)
    assert figures["lim_amp_mv"] == pytest.approx(600, rel=1e-3)


@pytest.mark.parametrize("law", [lambda level: -0.01 * level, lambda level: 0.001 * level + 1])
def test_sweep_refuses_falling_or_flat_rssi(tmp_path, law):
    write_sweep(tmp_path, law)
    result, figures = run_post("sweep", tmp_path)
    assert result.returncode != 0
    assert "err_db" not in figures
    assert "slope" in result.stderr


def test_sweep_with_a_missing_vector_fails(tmp_path):
    write_sweep(tmp_path, lambda level: 0.01 * (level + 100), drop="v(rssi)")
    result, figures = run_post("sweep", tmp_path)
    assert result.returncode != 0
    assert "err_db" not in figures
    assert "v(rssi)" in result.stderr


def test_sweep_with_a_truncated_raw_fails(tmp_path):
    write_sweep(tmp_path, lambda level: 0.01 * (level + 100))
    path = tmp_path / "sweep.raw"
    path.write_bytes(path.read_bytes()[:50000])
    result, _ = run_post("sweep", tmp_path)
    assert result.returncode != 0
    assert "cut short" in result.stderr


def test_sweep_without_its_noise_run_fails(tmp_path):
    write_sweep(tmp_path, lambda level: 0.01 * (level + 100))
    (tmp_path / "sweep_noise.raw").unlink()
    result, figures = run_post("sweep", tmp_path)
    assert result.returncode != 0
    assert "err_db" not in figures


def test_sweep_deck_holds_the_schedule_of_the_post():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "sweep.sp").read_text()
    table = deck[deck.index("pwl(") + 4:deck.index(")", deck.index("pwl("))]
    values = [float(word.rstrip("u")) for word in table.replace("+", " ").split()]
    times, peaks = np.array(values[0::2]) * 1e-6, np.array(values[1::2])
    for index, level in enumerate(LEVELS):
        end = sweep_window_end(index)
        held = np.interp([end - 1e-6, end - 0.5e-6, end], times, peaks)
        assert held == pytest.approx(dbm_to_peak(level), rel=1e-3)
    assert times[-1] >= sweep_window_end(len(LEVELS) - 1)
    assert "tran 0.5n 53u" in deck


def test_no_run_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(POST), "sweep"], capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode != 0


# ---- ac -----------------------------------------------------------------------

def test_ac_of_a_known_chain(tmp_path):
    frequency = np.logspace(5, 9, 641)
    s = 1j * frequency
    chain = 10 ** (90 / 20) * (s / (s + 0.8e6)) ** 9 / (1 + s / 75e6) ** 8
    write_raw(tmp_path / "ac.raw", {"frequency": frequency.astype(complex),
                                    "v(limp)": chain / 2, "v(limn)": -chain / 2}, "AC Analysis")
    reverse_f = np.logspace(6, 8, 21)
    write_raw(tmp_path / "reverse.raw",
              {"frequency": reverse_f.astype(complex),
               "v(limp)": np.full(21, 0.5 + 0j), "v(limn)": np.full(21, -0.5 + 0j),
               "v(xdut.xchain.xlna.gp)": np.full(21, 0.5e-6 + 0j),
               "v(xdut.xchain.xlna.gn)": np.full(21, -0.5e-6 + 0j)}, "AC Analysis")
    result, figures = run_post("ac", tmp_path)
    assert result.returncode == 0, result.stderr
    reference = 90 + 20 * math.log10(abs((1j * 10e6 / (1j * 10e6 + 0.8e6)) ** 9
                                         / (1 + 1j * 10e6 / 75e6) ** 8))
    assert figures["gain_db"] == pytest.approx(reference, abs=0.01)
    assert 2.0 < figures["f_low_mhz"] < 3.5
    assert 25.0 < figures["f_high_mhz"] < 40.0
    assert figures["reverse_db"] == pytest.approx(-120, abs=0.01)
    assert figures["reverse_margin_db"] == pytest.approx(120 - reference, abs=0.01)


# ---- drawn chain alone --------------------------------------------------------

def write_chain(directory, gain_db, **vectors):
    frequency = np.logspace(5, 9, 641)
    s = 1j * frequency
    chain = 10 ** (gain_db / 20) * (s / (s + 0.8e6)) ** 9 / (1 + s / 75e6) ** 8
    columns = {"frequency": frequency.astype(complex), "v(limp)": chain / 2, "v(limn)": -chain / 2}
    columns.update(vectors)
    write_raw(directory / "chain.raw", columns, "AC Analysis")


@pytest.mark.parametrize("gain_db", [84.0, 90.0])
def test_chain_of_a_known_gain(tmp_path, gain_db):
    write_chain(tmp_path, gain_db)
    result, figures = run_post("chain", tmp_path)
    assert result.returncode == 0, result.stderr
    reference = gain_db + 20 * math.log10(abs((1j * 10e6 / (1j * 10e6 + 0.8e6)) ** 9
                                              / (1 + 1j * 10e6 / 75e6) ** 8))
    assert figures["gain_db"] == pytest.approx(reference, abs=0.01)
    assert 2.0 < figures["f_low_mhz"] < 3.5
    assert 25.0 < figures["f_high_mhz"] < 40.0


def test_chain_reads_the_difference_of_both_outputs(tmp_path):
    frequency = np.logspace(5, 9, 641)
    write_chain(tmp_path, 90.0, **{"v(limn)": np.zeros(641, dtype=complex)})
    _, halved = run_post("chain", tmp_path)
    write_chain(tmp_path, 90.0)
    _, full = run_post("chain", tmp_path)
    assert full["gain_db"] - halved["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert frequency.size == 641


def test_chain_without_its_raw_file_fails(tmp_path):
    result, figures = run_post("chain", tmp_path)
    assert result.returncode != 0
    assert "gain_db" not in figures


def test_chain_with_a_missing_output_fails(tmp_path):
    frequency = np.logspace(5, 9, 641)
    write_raw(tmp_path / "chain.raw", {"frequency": frequency.astype(complex),
                                       "v(limp)": np.ones(641, dtype=complex)}, "AC Analysis")
    result, figures = run_post("chain", tmp_path)
    assert result.returncode != 0
    assert "gain_db" not in figures


# ---- offset -------------------------------------------------------------------

def write_offset(directory, nominal_60, nominal_20, mismatch):
    t = np.linspace(0, 5e-6, 5001)
    readings = {"offset_nom_m60.raw": nominal_60, "offset_nom_m20.raw": nominal_20}
    readings.update(mismatch)
    for name, value in readings.items():
        write_raw(directory / name, {"time": t, "v(rssi)": value + 1e-3 * np.sin(2e7 * np.pi * t)})


@pytest.mark.parametrize("order", [("dcm50", "dcp50"), ("dcp50", "dcm50")])
def test_offset_takes_the_worst_deviation_in_either_order(tmp_path, order):
    small, large = order
    write_offset(tmp_path, 0.40, 0.80, {
        f"offset_mm_m60_{small}.raw": 0.40 + 0.003,
        "offset_mm_m60_dc0.raw": 0.40 - 0.001,
        f"offset_mm_m60_{large}.raw": 0.40 - 0.012,
        "offset_mm_m20_dc0.raw": 0.80 + 0.005})
    result, figures = run_post("offset", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["slope_mv_db"] == pytest.approx(10.0, abs=1e-3)
    assert figures["dev_db"] == pytest.approx(1.2, abs=1e-3)
    assert figures["dev_signed_db"] == pytest.approx(-1.2, abs=1e-3)
    assert figures["dev_m20_db"] == pytest.approx(0.5, abs=1e-3)


def test_offset_with_a_falling_rssi_fails(tmp_path):
    write_offset(tmp_path, 0.80, 0.40, {f"offset_mm_m60_{tag}.raw": 0.8
                                        for tag in ("dcm50", "dc0", "dcp50")}
                 | {"offset_mm_m20_dc0.raw": 0.4})
    result, figures = run_post("offset", tmp_path)
    assert result.returncode != 0
    assert "dev_db" not in figures


# ---- idd, ringdown, startup ---------------------------------------------------

def test_idd_of_a_known_current(tmp_path):
    t = np.linspace(0, 3e-6, 3001)
    write_raw(tmp_path / "idd.raw", {"time": t, "i(vsup)": -(650e-6 + sine(t, 50e-6))})
    result, figures = run_post("idd", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["idd_ua"] == pytest.approx(650, rel=1e-3)


def _ringdown(t, tail):
    envelope = np.where((t > 1e-6) & (t < 3e-6), 1.0, 0.0)
    return 0.6 * envelope * np.sin(2 * np.pi * 10e6 * t) + tail


def test_ringdown_of_a_quiet_chain(tmp_path):
    t = np.linspace(0, 13e-6, 26001)
    out = _ringdown(t, np.where(t > 3e-6, 4e-3 * np.sin(2 * np.pi * 1e6 * t), 0.0))
    write_raw(tmp_path / "ringdown.raw", {"time": t, "v(limp)": out / 2, "v(limn)": -out / 2})
    result, figures = run_post("ringdown", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ring_mv"] == pytest.approx(4.0, rel=0.02)
    assert figures["burst_mv"] == pytest.approx(600, rel=0.01)


def test_ringdown_of_a_dead_chain_fails(tmp_path):
    t = np.linspace(0, 13e-6, 26001)
    out = np.zeros_like(t)
    write_raw(tmp_path / "ringdown.raw", {"time": t, "v(limp)": out, "v(limn)": out})
    result, figures = run_post("ringdown", tmp_path)
    assert result.returncode != 0
    assert "ring_mv" not in figures


def test_startup_of_a_known_settling(tmp_path):
    t = np.linspace(0, 40e-6, 40001)
    supply = np.clip(t / 1e-6, 0, 1) * 1.8
    rssi = 0.5 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / 2e-6)) + 2e-3 * np.sin(4e7 * np.pi * t)
    write_raw(tmp_path / "startup.raw", {"time": t, "v(rssi)": rssi, "v(vdd)": supply})
    result, figures = run_post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    # 10 mV of 0.5 V: 2 us * ln(50) after the ramp starts, counted from 90% of vdd
    assert figures["settle_us"] == pytest.approx(1.0 + 2.0 * math.log(50) - 0.9, abs=0.1)
    assert figures["rssi_final_v"] == pytest.approx(0.5, abs=1e-3)


# ---- noise --------------------------------------------------------------------

def test_noise_of_a_known_spectrum(tmp_path):
    write_raw(tmp_path / "noise_10meg.raw",
              {"frequency": np.array([10e6]), "inoise_spectrum": np.array([6e-9]),
               "onoise_spectrum": np.array([6e-5]),
               "onoise.m.xdut.xchain.xlna.xm1.msky130_fd_pr__nfet_01v8": np.array([4e-5]),
               "onoise_r.xdut.xchain.xlna.xrd1.rbody": np.array([3e-5])}, "Noise Spectral")
    write_noise_spectrum(tmp_path, "noise_spectrum.raw", "noise_gain.raw", 6e-9)
    result, figures = run_post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["vn_nv"] == pytest.approx(6.0, rel=1e-6)
    assert figures["noise_bw_mhz"] == pytest.approx(25.0, rel=1e-3)
    assert figures["vn_rms_uv"] == pytest.approx(6e-9 * math.sqrt(25e6) * 1e6, rel=1e-3)
    assert "xdut.xchain.xlna.xm1: 4.000" in result.stdout
    assert "xdut.xchain.xlna.xrd1: 3.000" in result.stdout


def test_ac_with_no_reverse_coupling_prints_a_floor(tmp_path):
    frequency = np.logspace(5, 9, 641)
    s = 1j * frequency
    chain = 1e4 * (s / (s + 0.8e6)) ** 9 / (1 + s / 75e6) ** 8
    write_raw(tmp_path / "ac.raw", {"frequency": frequency.astype(complex),
                                    "v(limp)": chain / 2, "v(limn)": -chain / 2}, "AC Analysis")
    reverse_f = np.logspace(6, 8, 21)
    zero = np.zeros(21, dtype=complex)
    write_raw(tmp_path / "reverse.raw",
              {"frequency": reverse_f.astype(complex),
               "v(limp)": np.full(21, 0.5 + 0j), "v(limn)": np.full(21, -0.5 + 0j),
               "v(xdut.xchain.xlna.gp)": zero, "v(xdut.xchain.xlna.gn)": zero}, "AC Analysis")
    result, figures = run_post("ac", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["reverse_db"] == pytest.approx(-600.0)
    assert "inf" not in result.stdout
