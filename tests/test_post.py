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
from meas.benches import (IF_HZ, NOISE_DELAY, NOISE_STEP, NOISY_END, NOISY_LEVELS,
                          NOISY_QUIET, NOISY_RUNS, NOISY_TONE, NOISY_WINDOW, OFFSET_END,
                          STAGE_PINS, SUPPLY_TOLERANCE, TYPICAL_SUPPLY, WIDE_END, WIDE_LEVEL,
                          WIDE_QUIET, WIDE_RUNS, WIDE_TONE, WIDE_WINDOW, noisy_window_end,
                          sweep_window_end, tone_emf)
from postrun import run_post
from rawfile import settled, sine, staircase, write_raw

POST = Path(__file__).resolve().parents[1] / "benches" / "post.py"
CASES = Path(__file__).resolve().parent / "cases"
LEVELS = list(range(-75, -10, 5))


# ---- sweep --------------------------------------------------------------------

def assert_refused(result, figures, word):
    """The post failed, printed no err_db and named the cause."""
    assert result.returncode != 0
    assert "err_db" not in figures
    assert word in result.stderr


def _noisy_run(t, target, noise_density, scale_error, sign=1.0, seed=5, tone=None,
               injected=True):
    # unit gaussian draws, one a noise step and held, scaled by v(nsign) as the deck does
    sigma = scale_error * noise_density / math.sqrt(2 * NOISE_STEP)
    step = np.floor((t - NOISE_DELAY) / NOISE_STEP).astype(int)
    draws = np.random.default_rng(seed).normal(0.0, 1.0, int(step.max()) + 1)
    draws /= np.std(draws)
    samples = np.where(step >= 0, draws[np.clip(step, 0, None)], 0.0)
    run = {"time": t, "v(rssi)": settled(t, target) + 1e-3 * np.sin(2 * np.pi * 20e6 * t),
           "v(nunit)": samples, "v(nsign)": np.full_like(t, sign * sigma)}
    if tone is not None:
        run["v(emf)"] = tone_emf(t, tone) + (sign * sigma * samples if injected else 0.0)
    return run


def _write_pair(directory, names, t, target, odd, noise_density, scale_error, fault, tone):
    """A noisy run with target + odd and its negative run with target - odd."""
    signs = (1.0, 1.0) if fault == "sign" else (1.0, -1.0)
    seeds = (5, 6) if fault == "draws" else (5, 5)
    for index, (name, sign, seed, part) in enumerate(zip(names, signs, seeds, (odd, -odd))):
        run = _noisy_run(t, target + part, noise_density, scale_error, sign, seed, tone,
                         injected=fault != "injection")
        if fault == "short" and index == 1:
            run = {key: value[:-2000] for key, value in run.items()}
        write_raw(directory / name, run)


def _write_quiet(directory, name, t, target):
    write_raw(directory / name,
              {"time": t, "v(rssi)": settled(t, target) + 1e-3 * np.sin(2 * np.pi * 20e6 * t)})


def write_sweep(directory, law, amplitude=lambda level: 0.6, noise_density=6e-9, lift=None,
                scale_error=1.0, drop=None, supply=TYPICAL_SUPPLY, odd=None, fault=None,
                lag=None):
    """Raw files as the sweep deck writes them: the silent staircase with the readings
    law(level), the silent run of the noisy schedule reading law(level) + lag[level],
    the noisy pair reading that plus lift[level], plus and minus odd[level], and the
    same three at -75 dBm at 1.8 V."""
    t = np.linspace(0, sweep_window_end(len(LEVELS) - 1), 158001)
    ends = [sweep_window_end(index) for index in range(len(LEVELS))]
    target = staircase(t, ends, [law(level) for level in LEVELS])
    gain = staircase(t, ends, [amplitude(level) for level in LEVELS])
    # 20 MHz ripple on the settled RSSI
    rssi = settled(t, target) + 1e-3 * np.sin(2 * np.pi * 20e6 * t)
    out = gain / 2 * np.sin(2 * np.pi * 10e6 * t)
    columns = {"time": t, "v(rssi)": rssi, "v(limp)": out, "v(limn)": -out,
               "v(vdd)": np.full_like(t, supply)}
    if drop in columns:
        del columns[drop]
    write_raw(directory / "sweep.raw", columns)
    write_noise_spectrum(directory, "sweep_noise.raw", None, noise_density)

    lift, odd, lag = lift or {}, odd or {}, lag or {}
    t = np.linspace(0, noisy_window_end(len(NOISY_LEVELS) - 1), 66001)
    quiet = np.zeros_like(t)
    target = np.zeros_like(t)
    part = np.zeros_like(t)
    start = 0.0
    for index, level in enumerate(NOISY_LEVELS):
        end = noisy_window_end(index)
        held = (t >= start) & (t <= end)
        quiet[held] = law(level) + lag.get(level, 0.0)
        target[held] = quiet[held] + lift.get(level, 0.0)
        part[held] = odd.get(level, 0.0)
        start = end
    if drop != NOISY_QUIET:
        _write_quiet(directory, NOISY_QUIET, t, quiet)
    names = [name for name in NOISY_RUNS if name != drop]
    if len(names) == 2:
        _write_pair(directory, names, t, target, part, noise_density, scale_error, fault,
                    NOISY_TONE)
    else:
        for name in names:
            write_raw(directory / name,
                      _noisy_run(t, target, noise_density, scale_error, tone=NOISY_TONE))

    if supply != TYPICAL_SUPPLY or drop == "wide":
        return
    t = np.linspace(0, WIDE_END, 78001)
    quiet = np.full_like(t, law(WIDE_LEVEL) + lag.get(WIDE_LEVEL, 0.0))
    _write_quiet(directory, WIDE_QUIET, t, quiet)
    part = np.full_like(t, odd.get(WIDE_LEVEL, 0.0))
    _write_pair(directory, list(WIDE_RUNS), t, quiet + lift.get(WIDE_LEVEL, 0.0), part,
                noise_density, scale_error, None, WIDE_TONE)


def write_noise_spectrum(directory, noise_name, gain_name, density, gain=1e4):
    """Flat input noise of density over 5 to 30 MHz (25 MHz) behind a flat gain."""
    frequency = np.linspace(1e5, 1e9, 100001)
    band = (frequency > 5e6) & (frequency < 30e6)
    write_raw(directory / noise_name,
              {"frequency": frequency, "inoise_spectrum": np.full_like(frequency, density),
               "onoise_spectrum": np.where(band, density * gain, 0.0)}, "Noise Spectral")
    if gain_name is None:
        return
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


@pytest.mark.parametrize("lift_db, odd_db, lag_db", [
    ({-75: 3.0, -70: 1.0, -65: 0.2}, {-75: 0.9, -70: -0.6, -65: 0.3}, {-75: 0.0, -70: 0.2, -65: 0.0}),
    ({-75: -0.4, -70: 0.5, -65: -0.1}, {-75: -0.2, -70: 0.0, -65: 0.7}, {-75: -0.3, -70: 0.0, -65: 0.1})])
def test_sweep_takes_the_noisy_readings_near_the_floor(tmp_path, lift_db, odd_db, lag_db):
    law = lambda level: 0.01 * (level + 100)  # noqa: E731
    write_sweep(tmp_path, law, lift={level: 0.01 * value for level, value in lift_db.items()},
                odd={level: 0.01 * value for level, value in odd_db.items()},
                lag={level: 0.01 * value for level, value in lag_db.items()})
    result, figures = run_post("sweep", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["err_silent_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["vn_if_nv"] == pytest.approx(6.0, rel=1e-3)
    for level, value in lift_db.items():
        assert figures[f"lift_m{-level}_db"] == pytest.approx(value, abs=0.01)
        assert figures[f"odd_m{-level}_db"] == pytest.approx(odd_db[level], abs=0.01)
        assert figures[f"lag_m{-level}_db"] == pytest.approx(lag_db[level], abs=0.01)
    levels = np.arange(-75, -10, 5, dtype=float)
    readings = law(levels) + np.array([0.01 * (lift_db.get(level, 0.0) + lag_db.get(level, 0.0))
                                       for level in levels])
    for low, high, name in ((-70, -20, "err_db"), (-75, -15, "err_wide_db")):
        chosen = (levels >= low) & (levels <= high)
        fit = np.polyfit(levels[chosen], readings[chosen], 1)
        expected = np.max(np.abs(readings[chosen] - np.polyval(fit, levels[chosen]))) / fit[0]
        assert figures[name] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("scale_error", [0.5, 2.0, 0.9, 0.0])
def test_sweep_with_a_wrong_noise_source_fails(tmp_path, scale_error):
    write_sweep(tmp_path, lambda level: 0.01 * (level + 100), scale_error=scale_error)
    result, figures = run_post("sweep", tmp_path)
    assert_refused(result, figures, "density")


@pytest.mark.parametrize("name", NOISY_RUNS + (NOISY_QUIET,))
def test_sweep_without_one_of_its_noisy_runs_fails(tmp_path, name):
    write_sweep(tmp_path, lambda level: 0.01 * (level + 100), drop=name)
    result, figures = run_post("sweep", tmp_path)
    assert_refused(result, figures, name)


@pytest.mark.parametrize("fault, word", [("sign", "wrong sign"), ("draws", "same noise"),
                                         ("short", "length"), ("injection", "EMF")])
def test_sweep_with_noisy_runs_that_are_no_pair_fails(tmp_path, fault, word):
    write_sweep(tmp_path, lambda level: 0.01 * (level + 100), fault=fault)
    result, figures = run_post("sweep", tmp_path)
    assert_refused(result, figures, word)


def test_sweep_at_typical_supply_needs_its_wide_run(tmp_path):
    write_sweep(tmp_path, lambda level: 0.01 * (level + 100), drop="wide")
    result, figures = run_post("sweep", tmp_path)
    assert_refused(result, figures, "sweep_wide.raw")


@pytest.mark.parametrize("supply", [1.62, 1.98])
def test_sweep_away_from_typical_supply_reads_no_wide_range(tmp_path, supply):
    law = lambda level: 0.01 * (level + 100)  # noqa: E731
    lift_db = {-70: 0.8, -65: -0.3}
    write_sweep(tmp_path, law, lift={level: 0.01 * value for level, value in lift_db.items()},
                supply=supply)
    result, figures = run_post("sweep", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "err_wide_db" not in figures and "lift_m75_db" not in figures
    for level, value in lift_db.items():
        assert figures[f"lift_m{-level}_db"] == pytest.approx(value, abs=0.01)
    levels = np.arange(-70, -15, 5, dtype=float)
    readings = law(levels) + np.array([0.01 * lift_db.get(level, 0.0) for level in levels])
    fit = np.polyfit(levels, readings, 1)
    expected = np.max(np.abs(readings - np.polyval(fit, levels))) / fit[0]
    assert figures["err_db"] == pytest.approx(expected, abs=0.01)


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
    assert_refused(result, figures, "slope")


def test_sweep_with_a_missing_vector_fails(tmp_path):
    write_sweep(tmp_path, lambda level: 0.01 * (level + 100), drop="v(rssi)")
    result, figures = run_post("sweep", tmp_path)
    assert_refused(result, figures, "v(rssi)")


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


def _pwl(deck, name):
    start = deck.index("pwl(", deck.index(name))
    table = deck[start + 4:deck.index(")", start)]
    values = [float(word.rstrip("u")) for word in table.replace("+", " ").split()]
    return np.array(values[0::2]) * 1e-6, np.array(values[1::2])


def test_sweep_deck_holds_the_schedule_of_the_post():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "sweep.sp").read_text()
    times, peaks = _pwl(deck, "vamp   amp ")
    for index, level in enumerate(LEVELS):
        end = sweep_window_end(index)
        held = np.interp([end - 1e-6, end - 0.5e-6, end], times, peaks)
        assert held == pytest.approx(dbm_to_peak(level), rel=1e-3)
    assert times[-1] >= sweep_window_end(len(LEVELS) - 1) - 1e-12
    assert f"tran 0.5n {sweep_window_end(len(LEVELS) - 1) * 1e6:.0f}u" in deck

    times, peaks = _pwl(deck, "vampn  ampn ")
    start = 0.0
    for index, level in enumerate(NOISY_LEVELS):
        end = noisy_window_end(index)
        assert end - NOISY_WINDOW[index] >= NOISE_DELAY + 3e-6 - 1e-12
        held = np.interp(np.linspace(start + 0.2e-6, end, 20), times, peaks)
        assert held == pytest.approx(dbm_to_peak(level), rel=1e-3)
        start = end
    assert times == pytest.approx([point for point, _ in NOISY_TONE], abs=1e-12)
    assert peaks == pytest.approx([dbm_to_peak(level) for _, level in NOISY_TONE], rel=1e-4)
    # the silent run of the schedule and the pair
    assert deck.count(f"tran 0.5n {NOISY_END[-1] * 1e6:.0f}u") == 3
    assert f"write {NOISY_QUIET} v(rssi)" in deck and f"write {WIDE_QUIET} v(rssi)" in deck
    assert f"(step gt 0)*({NOISE_DELAY * 1e6:.0f}e-6 + {NOISE_STEP * 1e9:.0f}e-9*(step - 1))" in deck
    draws = int(deck[deck.index("let step = vector(") + 18:].split(")")[0])
    assert NOISE_DELAY + NOISE_STEP * (draws - 1) >= max(NOISY_END[-1], WIDE_END)
    for name in NOISY_RUNS + WIDE_RUNS:
        assert f"write {name} v(rssi) v(nunit) v(nsign) v(emf)" in deck
    assert deck.count("alter vsign dc = $noise_sigma") == 2
    assert deck.count("alter vsign dc = -$noise_sigma") == 2

    assert WIDE_END - WIDE_WINDOW >= NOISE_DELAY + 3e-6 - 1e-12
    assert (f"alter @vampn[pwl] = [ 0 {dbm_to_peak(WIDE_LEVEL):.5g} {WIDE_END:.3g} "
            f"{dbm_to_peak(WIDE_LEVEL):.5g} ]") in deck
    assert WIDE_TONE == ((0.0, WIDE_LEVEL), (WIDE_END, WIDE_LEVEL))
    assert deck.count(f"tran 0.5n {WIDE_END * 1e6:.0f}u") == 3
    assert f"if abs(supply - {TYPICAL_SUPPLY}) lt {SUPPLY_TOLERANCE:g}" in deck


def test_no_run_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(POST), "sweep"], capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode != 0


# ---- ac -----------------------------------------------------------------------

SCHEMATIC_GATES = ("v(xdut.xchain.xlna.gp)", "v(xdut.xchain.xlna.gn)")
LNA_HIGH = 300e6
GAIN_HIGH = 75e6
STAGE_LOW = 0.8e6


def stage_response(frequency, gain, low, high):
    s = 1j * frequency
    return gain * s / (s + low) / (1 + s / high)


def stage_edges_at(low, high):
    """Lower and upper -3 dB edges of one stage. Its squared magnitude
    x / ((x + low^2)(1 + x / high^2)), with x = f^2, peaks at (high / (low + high))^2
    and falls 3 dB below that at the two roots of a quadratic in x."""
    target = (high / (low + high)) ** 2 * 10 ** -0.3
    roots = np.roots([target / high ** 2, target * (1 + low ** 2 / high ** 2) - 1,
                      target * low ** 2])
    return np.sqrt(np.sort(roots.real))


def write_ac(directory, lows=(STAGE_LOW,) * 9, highs=(LNA_HIGH,) + (GAIN_HIGH,) * 8,
             gates=SCHEMATIC_GATES, drop=None):
    """ac.raw of the LNA and the eight gain stages with the given poles, each pin
    pair carrying a common mode of its own shape, and reverse.raw at -120 dB."""
    frequency = np.logspace(5, 9, 641)
    gains = (10 ** (15 / 20),) + (10 ** (10 / 20),) * 8
    signal = 0.5 / (1 + 1j * frequency / 400e6)
    centre = int(np.argmin(np.abs(frequency - IF_HZ)))
    columns = {"frequency": frequency.astype(complex)}
    for index, (positive, negative) in enumerate(STAGE_PINS):
        if index:
            signal = signal * stage_response(frequency, gains[index - 1], lows[index - 1],
                                             highs[index - 1])
        common = 0.3 * abs(signal[centre]) / (1 + 1j * frequency / (2e6 * (index + 1)))
        columns[positive] = common + signal / 2
        columns[negative] = common - signal / 2
    columns.pop(drop, None)
    write_raw(directory / "ac.raw", columns, "AC Analysis")

    reverse_f = np.logspace(6, 8, 21)
    write_raw(directory / "reverse.raw",
              {"frequency": reverse_f.astype(complex),
               "v(limp)": np.full(21, 0.5 + 0j), "v(limn)": np.full(21, -0.5 + 0j),
               gates[0]: np.full(21, 0.5e-6 + 0j), gates[1]: np.full(21, -0.5e-6 + 0j)},
              "AC Analysis")
    return abs(signal[centre])


@pytest.mark.parametrize("gates", [SCHEMATIC_GATES,
                                   ("v(xdut.xchain.xlna_gp)", "v(xdut.xchain.xlna_gn)"),
                                   ("v(other)", "v(xdut.xchain.xlna.gp_x)")])
def test_ac_of_a_known_chain(tmp_path, gates):
    at_if = write_ac(tmp_path, gates=gates)
    result, figures = run_post("ac", tmp_path)
    if gates[0] == "v(other)":
        assert result.returncode != 0
        assert "gate" in result.stderr
        return
    assert result.returncode == 0, result.stderr
    reference = 20 * math.log10(at_if)
    assert figures["gain_db"] == pytest.approx(reference, abs=0.01)
    assert 2.0 < figures["f_low_mhz"] < 3.5
    assert 25.0 < figures["f_high_mhz"] < 40.0
    assert figures["reverse_db"] == pytest.approx(-120, abs=0.01)
    assert figures["reverse_margin_db"] == pytest.approx(120 - reference, abs=0.01)


@pytest.mark.parametrize("lp_stage", [1, 9])
@pytest.mark.parametrize("hp_stage", [1, 9])
def test_ac_takes_the_worst_stage_in_either_order(tmp_path, lp_stage, hp_stage):
    highs = np.linspace(60e6, 140e6, 9)[::1 if lp_stage == 1 else -1]
    lows = np.linspace(0.3e6, 1.2e6, 9)[::-1 if hp_stage == 1 else 1]
    write_ac(tmp_path, lows, highs)
    result, figures = run_post("ac", tmp_path)
    assert result.returncode == 0, result.stderr
    lower, upper = zip(*(stage_edges_at(low, high) for low, high in zip(lows, highs)))
    assert figures["stage_lp_mhz"] == pytest.approx(min(upper) / 1e6, rel=2e-3)
    assert figures["stage_hp_mhz"] == pytest.approx(max(lower) / 1e6, rel=2e-3)
    assert figures["stage_lp_index"] == lp_stage == np.argmin(upper) + 1
    assert figures["stage_hp_index"] == hp_stage == np.argmax(lower) + 1


def test_ac_takes_a_stage_edge_against_its_peak(tmp_path):
    # a stage peaking near 3 MHz sits 0.8 dB lower at 10 MHz, which would move its
    # upper edge from about 20.5 to 26 MHz
    highs = (LNA_HIGH,) + (GAIN_HIGH,) * 3 + (20e6,) + (GAIN_HIGH,) * 4
    lows = (STAGE_LOW,) * 4 + (0.5e6,) + (STAGE_LOW,) * 4
    write_ac(tmp_path, lows, highs)
    result, figures = run_post("ac", tmp_path)
    assert result.returncode == 0, result.stderr
    lower, upper = stage_edges_at(0.5e6, 20e6)
    assert figures["stage_lp_mhz"] == pytest.approx(upper / 1e6, rel=2e-3)
    assert figures["stage_lp_mhz"] < 21.0
    assert figures["stage_lp_index"] == 5


@pytest.mark.parametrize("pin", ["v(inn)", "v(xdut.xchain.s1p)", "v(xdut.xchain.s8n)"])
def test_ac_without_a_stage_pin_fails(tmp_path, pin):
    write_ac(tmp_path, drop=pin)
    result, figures = run_post("ac", tmp_path)
    assert result.returncode != 0
    assert pin in result.stderr
    assert "stage_lp_mhz" not in figures


@pytest.mark.parametrize("low, high", [(0.0, GAIN_HIGH), (STAGE_LOW, 1e12)])
def test_ac_with_a_stage_without_its_edge_fails(tmp_path, low, high):
    lows = (STAGE_LOW,) * 4 + (low,) + (STAGE_LOW,) * 4
    highs = (LNA_HIGH,) + (GAIN_HIGH,) * 3 + (high,) + (GAIN_HIGH,) * 4
    write_ac(tmp_path, lows, highs)
    result, figures = run_post("ac", tmp_path)
    assert result.returncode != 0
    assert "stage 5" in result.stderr
    assert "stage_lp_mhz" not in figures


@pytest.mark.parametrize("fault", ["absent", "cut short", "garbled"])
def test_ac_without_a_readable_raw_fails(tmp_path, fault):
    write_ac(tmp_path)
    path = tmp_path / "ac.raw"
    if fault == "absent":
        path.unlink()
    elif fault == "cut short":
        path.write_bytes(path.read_bytes()[:20000])
    else:
        path.write_bytes((CASES / "garbled_header.txt").read_bytes())
    result, figures = run_post("ac", tmp_path)
    assert result.returncode != 0
    assert not figures


def test_ac_deck_writes_every_stage_pin():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "ac.sp").read_text()
    forward = deck.split("write ac.raw", 1)[1].split("destroy", 1)[0].lower()
    for pair in STAGE_PINS:
        for pin in pair:
            assert pin in forward.split()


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
    t = np.linspace(0, OFFSET_END, 7001)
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

@pytest.mark.parametrize("vb_error", [3.5e-3, -144e-3])
def test_idd_of_a_known_current(tmp_path, vb_error):
    t = np.linspace(0, 3e-6, 3001)
    replica = 1.139 + sine(t, 1e-3)
    write_raw(tmp_path / "idd.raw", {"time": t, "i(vsup)": -(650e-6 + sine(t, 50e-6)),
                                     "v(xdut.vb)": replica + vb_error,
                                     "v(xdut.xbias.replica)": replica})
    result, figures = run_post("idd", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["idd_ua"] == pytest.approx(650, rel=1e-3)
    assert figures["vb_err_mv"] == pytest.approx(vb_error * 1e3, abs=0.01)


def test_idd_without_the_replica_fails(tmp_path):
    t = np.linspace(0, 3e-6, 3001)
    write_raw(tmp_path / "idd.raw", {"time": t, "i(vsup)": -(650e-6 + sine(t, 50e-6)),
                                     "v(xdut.vb)": np.full_like(t, 1.1)})
    result, figures = run_post("idd", tmp_path)
    assert result.returncode != 0
    assert "vb_err_mv" not in figures



# ---- supply drop ----------------------------------------------------------------

def _write_operating_point(directory, vdd_pieces, vss_pieces, netlist=True):
    """Pieces named as an RC extraction names them, the first of each net in the LNA,
    the rest in g1."""
    columns = {"v(vdd)": [1.8], "v(xdut.xchain.vb)": [1.0]}
    lines = ["* extracted", ".subckt rssi_chain vdd vss"]
    for net, values in (("vdd", vdd_pieces), ("vss", vss_pieces)):
        for index, value in enumerate(values):
            piece = f"{net}__label{index}xt1"
            columns[f"v(xdut.xchain.{piece})"] = [value]
            owner = "xlna_tail" if index == 0 else "xg1_sp"
            lines.append(f"X{net}{index} {owner} vb {piece} vss "
                         f"sky130_fd_pr__nfet_01v8 w=1 l=1")
    lines.append(".ends")
    write_raw(directory / "supply_drop.raw", columns, "Operating Point")
    if netlist:
        (directory / "cells.spice").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("vdd_pieces, vss_pieces, worst, lna, g1", [
    ([1.7990, 1.7970, 1.7985], [0.0005, 0.0012], 3.0, 1.0, 3.0),
    ([1.7995, 1.7990], [0.0050, 0.0004, 0.0010], 5.0, 5.0, 1.0),
])
def test_supply_drop_takes_the_worst_piece_of_either_net(tmp_path, vdd_pieces, vss_pieces,
                                                          worst, lna, g1):
    _write_operating_point(tmp_path, vdd_pieces, vss_pieces)
    result, figures = run_post("supply_drop", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["vdd_drop_mv"] == pytest.approx((1.8 - min(vdd_pieces)) * 1e3, abs=1e-6)
    assert figures["vss_drop_mv"] == pytest.approx(max(vss_pieces) * 1e3, abs=1e-6)
    assert figures["supply_drop_mv"] == pytest.approx(worst, abs=1e-6)
    assert figures["drop_lna_mv"] == pytest.approx(lna, abs=1e-6)
    assert figures["drop_g1_mv"] == pytest.approx(g1, abs=1e-6)


@pytest.mark.parametrize("vdd_pieces, vss_pieces", [([], [0.001]), ([1.799], [])])
def test_supply_drop_refuses_a_netlist_without_wire_resistance(tmp_path, vdd_pieces, vss_pieces):
    _write_operating_point(tmp_path, vdd_pieces, vss_pieces)
    result, figures = run_post("supply_drop", tmp_path)
    assert result.returncode != 0
    assert "supply_drop_mv" not in figures


def test_supply_drop_without_its_raw_file_or_netlist_fails(tmp_path):
    result, figures = run_post("supply_drop", tmp_path)
    assert result.returncode != 0 and not figures
    _write_operating_point(tmp_path, [1.799], [0.001], netlist=False)
    result, figures = run_post("supply_drop", tmp_path)
    assert result.returncode != 0 and not figures

def _instances(text):
    """Instance lines of a netlist with continuations joined, ground written as vss."""
    joined = text.replace("\n+", " ")
    lines = {}
    for line in joined.splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "xc" and not words[0].startswith(("xsl", "csl", "cadc")):
            lines[words[0]] = " ".join("vss" if word == "0" else word for word in words[1:])
    return lines


def test_loop_deck_holds_the_top_level_but_for_its_break():
    cells = Path(__file__).resolve().parents[1] / "cells"
    top = (cells / "rssi_top.spice").read_text()
    body = top[top.index(".subckt rssi_top"):top.index(".ends")]
    expected = _instances(body.split("\n", 1)[1])
    expected["xbias"] = expected["xbias"].replace("vb vb ", "vb vbsense ", 1)
    deck = (Path(__file__).resolve().parents[1] / "benches" / "loop.sp").read_text()
    found = _instances(deck[:deck.index("* ---- loop break")])
    assert found == expected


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
    write_ac(tmp_path)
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


# ---- loop ---------------------------------------------------------------------

def write_loop(directory, margin_deg, unity_hz=40e3):
    """Loop raw file as loop.sp writes it, for a delayed one-pole loop of known margin."""
    frequency = np.logspace(0, 9, 361)
    pole = unity_hz / math.sqrt(1e8 - 1)
    delay = (180.0 - margin_deg - math.degrees(math.atan(unity_hz / pole))) / 360 / unity_hz
    gain = 1e4 / (1 + 1j * frequency / pole) * np.exp(-2j * np.pi * frequency * delay)
    drive = np.full(frequency.size, 1.0 + 0j)
    write_raw(directory / "loop_vb.raw", {"frequency": frequency.astype(complex),
                                          "v(vb)": -gain * drive, "v(vbsense)": drive},
              "AC Analysis")


def test_loop_of_a_known_margin(tmp_path):
    write_loop(tmp_path, 62.0)
    result, figures = run_post("loop", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == pytest.approx(62.0, abs=0.2)
    assert figures["f_unity_khz"] == pytest.approx(40.0, rel=0.01)
    pole = 40e3 / math.sqrt(1e8 - 1)
    expected = 80 - 10 * math.log10(1 + (1 / pole) ** 2)
    assert figures["dc_gain_vb_buffer_db"] == pytest.approx(expected, abs=0.01)


def test_loop_without_its_raw_file_fails(tmp_path):
    result, figures = run_post("loop", tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in figures


@pytest.mark.parametrize("case", ["garbled_header.txt", "garbled_number.txt"])
def test_loop_with_a_garbled_raw_file_fails(tmp_path, case):
    (tmp_path / "loop_vb.raw").write_bytes((CASES / case).read_bytes())
    result, figures = run_post("loop", tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in figures


def test_loop_cut_short_fails(tmp_path):
    write_loop(tmp_path, 62.0)
    path = tmp_path / "loop_vb.raw"
    path.write_bytes(path.read_bytes()[:-100])
    result, figures = run_post("loop", tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in figures


# ---- supply dip ---------------------------------------------------------------

def write_dip(directory, step, tau=2e-6, depth=0.3, aid_tail=0.0):
    """Dip raw file: the RSSI jumps by step at the supply's return and decays with tau."""
    t = np.linspace(0, 40e-6, 80001)
    supply = np.interp(t, [0, 15e-6, 15.1e-6, 16.1e-6, 16.2e-6, 40e-6],
                       [1.62, 1.62, 1.62 - depth, 1.62 - depth, 1.62, 1.62])
    after = t > 16.2e-6
    rssi = 0.8 + np.where(after, step * np.exp(-(t - 16.2e-6) / tau), 0.0)
    rssi = rssi + 1e-3 * np.sin(2 * np.pi * 20e6 * t)
    pulse = np.where((t > 15e-6) & (t < 17e-6), 20e-6, 1e-12)
    aid = np.where(t > 30e-6, aid_tail, pulse)
    write_raw(directory / "dip.raw", {"time": t, "v(rssi)": rssi, "v(vdd)": supply,
                                      "v(xdut.vb)": np.full_like(t, 1.1),
                                      "i(aid)": aid, "i(boost)": pulse / 2})


@pytest.mark.parametrize("step", [0.1, -0.1])
def test_dip_of_a_known_recovery(tmp_path, step):
    write_dip(tmp_path, step)
    result, figures = run_post("dip", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["recover_us"] == pytest.approx(2 * math.log(0.1 / 10.6e-3), rel=0.03)
    assert figures["dip_peak_db"] == pytest.approx(step / 10.6e-3, rel=0.05)
    assert figures["rssi_before_v"] == pytest.approx(0.8, abs=1e-4)
    assert abs(figures["shift_db"]) < 0.01
    assert figures["aid_peak_ua"] == pytest.approx(20.0, rel=1e-3)
    assert figures["boost_peak_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["aid_off_us"] == pytest.approx(0.8, abs=0.01)
    assert figures["aid_end_na"] < 1e-3
    assert figures["vb_dip_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["vb_settle_us"] == pytest.approx(0.0, abs=1e-6)


def test_dip_with_an_aid_that_holds_on(tmp_path):
    write_dip(tmp_path, 0.1, aid_tail=5e-6)
    result, figures = run_post("dip", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["aid_end_na"] == pytest.approx(5000.0, rel=1e-3)
    assert figures["aid_off_us"] > 23.0


def test_dip_that_never_recovers_fails(tmp_path):
    write_dip(tmp_path, 0.1, tau=1.0)
    result, figures = run_post("dip", tmp_path)
    assert result.returncode != 0
    assert "recover_us" not in figures


def test_dip_without_a_dip_fails(tmp_path):
    write_dip(tmp_path, 0.1, depth=0.05)
    result, figures = run_post("dip", tmp_path)
    assert result.returncode != 0
    assert "recover_us" not in figures


def test_dip_without_its_raw_file_fails(tmp_path):
    result, figures = run_post("dip", tmp_path)
    assert result.returncode != 0
    assert not figures


# ---- scatter of the paired noisy readings -------------------------------------

DRAW_LIFTS = (0.10, 0.30, -0.05, 0.20, 0.15, 0.00)
DRAW_ODDS = (0.40, -0.30, 0.25, -0.60, 0.10, 0.35)


def write_draws(directory, slope=0.01, drop=None):
    """Silent runs reading 0.3 V at -70 dBm, 0.3 V + 5 slope at -65 dBm and 0.25 V at
    -75 dBm, and six pairs of each schedule lifted by DRAW_LIFTS (dB) at -70 dBm, half
    as much at -65 dBm and twice as much at -75 dBm, each run of a pair off by plus or
    minus DRAW_ODDS."""
    write_noise_spectrum(directory, "draws_noise.raw", None, 6e-9)
    noisy = np.linspace(0, NOISY_END[-1], 66001)
    wide = np.linspace(0, WIDE_END, 78001)
    schedules = ((noisy, np.where(noisy <= NOISY_END[0], 0.3, 0.3 + 5 * slope),
                  np.where(noisy <= NOISY_END[0], 1.0, 0.5), "draws"),
                 (wide, np.full_like(wide, 0.25), np.full_like(wide, 2.0), "draws_wide"))
    for t, base, scale, prefix in schedules:
        if f"{prefix}_silent.raw" != drop:
            write_raw(directory / f"{prefix}_silent.raw",
                      {"time": t, "v(rssi)": settled(t, base)
                       + 1e-3 * np.sin(2 * np.pi * 20e6 * t)})
        for draw, (lift, odd) in enumerate(zip(DRAW_LIFTS, DRAW_ODDS), 1):
            target = base + lift * scale * slope
            for name, sign, part in ((f"{prefix}_{draw}.raw", 1.0, odd),
                                     (f"{prefix}_neg_{draw}.raw", -1.0, -odd)):
                if name != drop:
                    write_raw(directory / name,
                              _noisy_run(t, target + part * slope, 6e-9, 1.0, sign, seed=draw))


def test_noisy_draws_of_known_lifts(tmp_path):
    write_draws(tmp_path)
    result, figures = run_post("noisy_draws", tmp_path)
    assert result.returncode == 0, result.stderr
    lifts = np.array(DRAW_LIFTS)
    singles = np.concatenate([lifts + DRAW_ODDS, lifts - DRAW_ODDS])
    assert figures["lift_m70_db"] == pytest.approx(np.mean(lifts), abs=0.01)
    assert figures["lift_m65_db"] == pytest.approx(np.mean(lifts) / 2, abs=0.01)
    assert figures["pair_sigma_m70_db"] == pytest.approx(np.std(lifts, ddof=1), abs=0.01)
    assert figures["single_sigma_m70_db"] == pytest.approx(np.std(singles, ddof=1), abs=0.01)
    assert figures["lift_m70_draw4_db"] == pytest.approx(DRAW_LIFTS[3], abs=0.01)
    assert figures["lift_m75_db"] == pytest.approx(2 * np.mean(lifts), abs=0.01)
    assert figures["pair_sigma_m75_db"] == pytest.approx(2 * np.std(lifts, ddof=1), abs=0.01)


@pytest.mark.parametrize("name", ["draws_neg_5.raw", "draws_wide_2.raw", "draws_wide_silent.raw"])
def test_noisy_draws_without_one_run_fails(tmp_path, name):
    write_draws(tmp_path, drop=name)
    result, figures = run_post("noisy_draws", tmp_path)
    assert result.returncode != 0
    assert name in result.stderr and not figures


def test_noisy_draws_on_a_flat_rssi_fails(tmp_path):
    write_draws(tmp_path, slope=0.001)
    result, figures = run_post("noisy_draws", tmp_path)
    assert result.returncode != 0
    assert "slope" in result.stderr
