# =============================================================================
# meas/benches.py   figures of each chain testbench from its raw files
# =============================================================================
import math
import re
from pathlib import Path

import numpy as np

from .figures import (MIN_SLOPE_V_PER_DB, MeasureError, SlopeError, band_edges, conformity,
                      dbm_to_peak, least_margin, mean_over_periods, peak_abs, settle_time,
                      spread_db, tone_amplitude, worst)
from .raw import read_raw

IF_HZ = 10e6
SOURCE_OHMS = 50.0
WINDOW_PERIODS = 10

# sweep staircase: level k holds until 9 + 8k us and is read over its last 1 us
SWEEP_LEVELS = tuple(range(-75, -10, 5))
SWEEP_FIRST_END = 9e-6
SWEEP_STEP = 8e-6


def sweep_window_end(index):
    return SWEEP_FIRST_END + SWEEP_STEP * index


def _plot(directory, name):
    return read_raw(Path(directory) / name)[-1]


def _label(level):
    return f"m{-level}" if level < 0 else f"p{level}"


def _noise_rms(noise_plot, gain_plot):
    """Input-referred rms noise over the whole spectrum, referred through the 10 MHz gain."""
    frequency = np.real(noise_plot["frequency"])
    output = np.real(noise_plot["onoise_spectrum"])
    gain = np.abs(gain_plot["v(limp)"] - gain_plot["v(limn)"])
    gain_frequency = np.real(gain_plot["frequency"])
    gain_if = float(np.interp(math.log10(IF_HZ), np.log10(gain_frequency), gain))
    if gain_if <= 0:
        raise MeasureError("no gain at 10 MHz")
    return math.sqrt(float(np.trapezoid(output ** 2, frequency))) / gain_if


def density_at_if(noise_plot):
    """Input-referred noise density at 10 MHz (V/rtHz)."""
    frequency = np.real(noise_plot["frequency"])
    density = np.real(noise_plot["inoise_spectrum"])
    if not (frequency[0] < IF_HZ < frequency[-1]):
        raise MeasureError("the noise run does not span 10 MHz")
    value = float(np.exp(np.interp(math.log(IF_HZ), np.log(frequency), np.log(density))))
    if not (value > 0 and math.isfinite(value)):
        raise MeasureError("no input noise density at 10 MHz")
    return value


# ---- sweep --------------------------------------------------------------------

# the noisy staircase: level, end of its hold and reading window
NOISY_LEVELS = (-70, -65)
NOISY_END = (23e-6, 33e-6)
NOISY_WINDOW = (8e-6, 4e-6)
NOISE_STEP = 2e-9
NOISE_DELAY = 12e-6
NOISE_SIGMA_TOLERANCE = 0.03

# the wide range's -75 dBm reading, run at typical supply alone
WIDE_LEVEL = -75
WIDE_END = 39e-6
WIDE_WINDOW = 24e-6
TYPICAL_SUPPLY = 1.8
SUPPLY_TOLERANCE = 1e-3

# each noisy run and its run with the negative noise, and the silent run of the
# same schedule that the lift is taken against
NOISY_RUNS = ("sweep_noisy.raw", "sweep_noisy_neg.raw")
WIDE_RUNS = ("sweep_wide.raw", "sweep_wide_neg.raw")
NOISY_QUIET = "sweep_quiet.raw"
WIDE_QUIET = "sweep_wide_quiet.raw"
SAME_DRAW_TOLERANCE = 1e-6

# the tone's peak EMF at the corners of each schedule's pwl, and its raised-cosine start
NOISY_TONE = ((0.0, -70), (23.0e-6, -70), (23.1e-6, -65), (33.0e-6, -65))
WIDE_TONE = ((0.0, -75), (WIDE_END, -75))
TONE_RAMP = 0.5e-6


def noisy_window_end(index):
    return NOISY_END[index]


def sweep_readings(directory, levels=SWEEP_LEVELS):
    """RSSI reading and limiter amplitude at each level of the staircase."""
    plot = _plot(directory, "sweep.raw")
    time = plot["time"]
    output = plot["v(limp)"] - plot["v(limn)"]
    readings, amplitudes = [], []
    for index, _ in enumerate(levels):
        end = sweep_window_end(index)
        readings.append(mean_over_periods(time, plot["v(rssi)"], IF_HZ, end, WINDOW_PERIODS))
        amplitudes.append(tone_amplitude(time, output, IF_HZ, end, WINDOW_PERIODS))
    return np.array(readings), np.array(amplitudes)


def source_draws(time, values, step=NOISE_STEP):
    """Values of a stepped source once it has started, one a step, each taken from the
    last time point before the step ends, so that no sample straddles an edge."""
    time = np.real(np.asarray(time))
    values = np.real(np.asarray(values))
    count = int(math.floor((time[-1] - NOISE_DELAY) / step + 1e-6))
    if count < 100:
        raise MeasureError("too few noise samples to size the source")
    instants = NOISE_DELAY + step * (np.arange(count) + 0.999)
    return values[np.searchsorted(time, instants, side="right") - 1]


def _window_readings(plot, windows):
    """Mean of v(rssi) over each (end, length) window, in whole periods."""
    return np.array([mean_over_periods(plot["time"], plot["v(rssi)"], IF_HZ, end,
                                       int(round(window * IF_HZ))) for end, window in windows])


def _checked_draws(plot, name, sign, density):
    """The unit draws of a run, after checking that they times the run's scale carry
    the 10 MHz density of the .noise run with the given sign."""
    draws = source_draws(plot["time"], plot["v(nunit)"])
    scale = np.real(np.asarray(plot["v(nsign)"]))
    sigma = float(np.std(draws)) * float(np.mean(scale))
    expected = sign * density / math.sqrt(2.0 * NOISE_STEP)
    if np.ptp(scale) > 1e-9 * abs(expected):
        raise MeasureError(f"{name} changes the scale of its noise during the run")
    if not abs(abs(sigma / expected) - 1.0) <= NOISE_SIGMA_TOLERANCE:
        raise MeasureError(f"{name}: noise source sigma {abs(sigma) * 1e6:.3f} uV does not "
                           f"match the 10 MHz density ({abs(expected) * 1e6:.3f} uV expected)")
    if sigma * expected < 0:
        raise MeasureError(f"{name} applies its noise with the wrong sign")
    return draws


def tone_emf(time, tone):
    """The source's EMF without noise: the tone of a pwl schedule of (time, dBm) with
    its raised-cosine start."""
    time = np.real(np.asarray(time))
    corners = np.array([point for point, _ in tone])
    peaks = np.array([dbm_to_peak(level) for _, level in tone])
    ramp = np.where(time < TONE_RAMP, 0.5 * (1 - np.cos(np.pi * time / TONE_RAMP)), 1.0)
    return np.interp(time, corners, peaks) * ramp * np.sin(2 * np.pi * IF_HZ * time)


def _checked_injection(plot, name, tone):
    """The EMF must be the tone plus the scaled draws, so that the noise of the
    checked source is the noise that reaches the chain."""
    scale = np.real(np.asarray(plot["v(nsign)"]))
    noise = scale * np.real(np.asarray(plot["v(nunit)"]))
    error = np.real(np.asarray(plot["v(emf)"])) - tone_emf(plot["time"], tone) - noise
    if np.max(np.abs(error)) > 1e-3 * np.max(np.abs(scale)):
        raise MeasureError(f"{name}: the EMF is not the tone plus the noise source")


def pair_readings(directory, names, density, windows, tone=None):
    """Readings of a noisy run and of its run with the negative noise, averaged. The
    two runs must play the same draws, with opposite signs, into the EMF when a tone
    schedule is given. Returns the averaged readings and half the difference of the
    two runs (the odd-order part)."""
    plots = [_plot(directory, name) for name in names]
    first, second = (_checked_draws(plot, name, sign, density)
                     for plot, name, sign in zip(plots, names, (1.0, -1.0)))
    if tone is not None:
        for plot, name in zip(plots, names):
            _checked_injection(plot, name, tone)
    if first.size != second.size:
        raise MeasureError(f"{names[0]} and {names[1]} differ in length")
    if np.max(np.abs(first - second)) > SAME_DRAW_TOLERANCE * np.std(first):
        raise MeasureError(f"{names[0]} and {names[1]} do not play the same noise")
    runs = np.array([_window_readings(plot, windows) for plot in plots])
    return runs.mean(axis=0), (runs[0] - runs[1]) / 2


def noisy_readings(directory):
    """Paired readings of the noisy staircase, after checking that the source carried
    the density of the same run's .noise at 10 MHz, their odd-order parts, and the
    readings of the silent run of the same schedule."""
    density = density_at_if(_plot(directory, "sweep_noise.raw"))
    windows = list(zip(NOISY_END, NOISY_WINDOW))
    readings, odd = pair_readings(directory, NOISY_RUNS, density, windows, NOISY_TONE)
    return density, readings, odd, _window_readings(_plot(directory, NOISY_QUIET), windows)


def wide_reading(directory, density):
    """The paired -75 dBm reading with input noise, checked as the noisy staircase is,
    its odd-order part and the silent reading of the same schedule."""
    windows = [(WIDE_END, WIDE_WINDOW)]
    readings, odd = pair_readings(directory, WIDE_RUNS, density, windows, WIDE_TONE)
    return readings[0], odd[0], _window_readings(_plot(directory, WIDE_QUIET), windows)[0]


def sweep_supply(directory):
    plot = _plot(directory, "sweep.raw")
    return float(np.mean(plot["v(vdd)"]))


def floor_readings(directory):
    """Silent readings and limiter amplitudes of the staircase, the noise density, the
    paired noisy readings by level, their odd-order parts, the silent readings of the
    noisy schedules, and the staircase with the noisy readings in place."""
    silent, amplitudes = sweep_readings(directory)
    density, noisy_low, odd_low, quiet_low = noisy_readings(directory)
    noisy = dict(zip(NOISY_LEVELS, noisy_low))
    odd = dict(zip(NOISY_LEVELS, odd_low))
    quiet = dict(zip(NOISY_LEVELS, quiet_low))
    # the deck runs -75 dBm with noise at typical supply, where the wide range is stated
    if abs(sweep_supply(directory) - TYPICAL_SUPPLY) <= SUPPLY_TOLERANCE:
        noisy[WIDE_LEVEL], odd[WIDE_LEVEL], quiet[WIDE_LEVEL] = wide_reading(directory, density)
    readings = silent.copy()
    for level, reading in noisy.items():
        readings[SWEEP_LEVELS.index(level)] = reading
    return silent, amplitudes, density, noisy, odd, quiet, readings


def sweep_figures(directory):
    levels = np.array(SWEEP_LEVELS, dtype=float)
    silent, amplitudes, density, noisy, odd, quiet, readings = floor_readings(directory)

    figures = {}
    for level, reading in zip(SWEEP_LEVELS, silent):
        figures[f"rssi_{_label(level)}_v"] = reading
    limiter = (levels >= -50) & (levels <= -20)
    figures["lim_var_db"] = spread_db(amplitudes[limiter])
    figures["lim_amp_mv"] = 1e3 * float(np.min(amplitudes[limiter]))
    figures["vn_if_nv"] = 1e9 * density

    # conformity raises on a falling or flat RSSI, so err_db is never printed for one
    err_silent, slope, _ = conformity(levels, silent, -70, -20)
    figures["slope_mv_db"] = 1e3 * slope
    figures["err_silent_db"] = err_silent
    figures["err_db"] = conformity(levels, readings, -70, -20)[0]
    if WIDE_LEVEL in noisy:
        figures["err_wide_db"] = conformity(levels, readings, -75, -15)[0]
    # lifts against the silent run of the same schedule, because the staircase's low
    # levels are still settling when they are read
    for level in sorted(noisy):
        label = _label(level)
        figures[f"lift_{label}_db"] = float((noisy[level] - quiet[level]) / slope)
        figures[f"odd_{label}_db"] = float(odd[level] / slope)
        figures[f"lag_{label}_db"] = float((quiet[level] - silent[SWEEP_LEVELS.index(level)])
                                           / slope)

    index = SWEEP_LEVELS.index(-20)
    end = sweep_window_end(index)
    plot = _plot(directory, "sweep.raw")
    time, rssi = plot["time"], plot["v(rssi)"]
    window = (time >= end - WINDOW_PERIODS / IF_HZ) & (time <= end)
    figures["ripple_db"] = float(np.ptp(rssi[window]) / slope)
    start = sweep_window_end(index - 1)
    ends, means = _period_means(time, rssi, start, end)
    # drift over the reading window shows a level that has not settled
    in_window = ends > end - WINDOW_PERIODS / IF_HZ + 1e-12
    figures["drift_db"] = float((means[in_window][-1] - means[in_window][0]) / slope)
    figures["settle_us"] = 1e6 * settle_time(ends[:-1], means[:-1], means[-1], 0.1 * slope, start)
    return figures


def _period_means(time, values, start=0.0, end=None, frequency=IF_HZ):
    period = 1.0 / frequency
    stop = time[-1] if end is None else end
    ends = np.arange(start + period, stop + 1e-15, period)
    return ends, np.array([mean_over_periods(time, values, frequency, t, 1) for t in ends])


# ---- ac -----------------------------------------------------------------------

# LNA gate nodes in the chain schematic and in the flat extracted chain
LNA_GATES = (("v(xdut.xchain.xlna.gp)", "v(xdut.xchain.xlna.gn)"),
             ("v(xdut.xchain.xlna_gp)", "v(xdut.xchain.xlna_gn)"))


def _lna_gates(plot):
    for positive, negative in LNA_GATES:
        if positive in plot and negative in plot:
            return plot[positive] - plot[negative]
    raise MeasureError("reverse run: no LNA gate nodes under either the schematic or the "
                       "extracted name")


def _band(plot):
    frequency = np.real(plot["frequency"])
    response = plot["v(limp)"] - plot["v(limn)"]
    gain_db, low, high = band_edges(frequency, response, IF_HZ)
    return {"gain_db": gain_db, "f_low_mhz": low / 1e6, "f_high_mhz": high / 1e6}


# input and output pins of the nine stages in turn, under the same names in the
# schematic and the extracted chain. The stage indices count the LNA as 1 and Gk as k + 1.
STAGE_PINS = (("v(inp)", "v(inn)"),
              *((f"v(xdut.xchain.s{k}p)", f"v(xdut.xchain.s{k}n)") for k in range(1, 9)),
              ("v(limp)", "v(limn)"))


def stage_edges(plot):
    """Lower and upper -3 dB edges (Hz) of each stage, from its output over its input,
    taken against the ratio's peak, its passband gain."""
    frequency = np.real(plot["frequency"])
    pins = [plot[positive] - plot[negative] for positive, negative in STAGE_PINS]
    edges = []
    for stage, (source, sink) in enumerate(zip(pins, pins[1:]), 1):
        ratio = sink / source
        peak = frequency[int(np.argmax(np.abs(ratio)))]
        try:
            _, lower, upper = band_edges(frequency, ratio, peak)
        except MeasureError as error:
            raise MeasureError(f"stage {stage}: {error}") from None
        edges.append((lower, upper))
    return edges


def ac_figures(directory):
    plot = _plot(directory, "ac.raw")
    figures = _band(plot)

    lowers, uppers = zip(*stage_edges(plot))
    least = int(np.argmin(uppers))
    greatest = int(np.argmax(lowers))
    figures["stage_lp_mhz"] = uppers[least] / 1e6
    figures["stage_lp_index"] = least + 1
    figures["stage_hp_mhz"] = lowers[greatest] / 1e6
    figures["stage_hp_index"] = greatest + 1

    reverse = _plot(directory, "reverse.raw")
    frequency = np.real(reverse["frequency"])
    drive = np.abs(reverse["v(limp)"] - reverse["v(limn)"])
    gates = np.abs(_lna_gates(reverse))
    if np.any(drive <= 0):
        raise MeasureError("reverse run: no drive on the limiter output")
    # a symmetric schematic returns almost nothing; floor at -600 dB so the figure stays a number
    ratio = np.interp(math.log10(IF_HZ), np.log10(frequency), gates / drive)
    back_db = 20 * math.log10(max(ratio, 1e-30))
    figures["reverse_db"] = float(back_db)
    figures["reverse_margin_db"] = float(-back_db - figures["gain_db"])
    return figures


# ---- drawn chain alone ----------------------------------------------------------

def chain_figures(directory):
    """Gain and band edges of the drawn chain alone, from the source EMF."""
    return _band(_plot(directory, "chain.raw"))


# ---- noise --------------------------------------------------------------------

GENERATOR_SUFFIXES = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd",
                      ".rbps", ".rbsb", ".rd", ".rg", ".rs", "_1overf", "_thermal")


def _device(name):
    """Instance path of a noise generator's vector name, or None for a partial one."""
    if name == "onoise_spectrum" or name.endswith(GENERATOR_SUFFIXES):
        return None
    for prefix in ("onoise.m.", "onoise_r.", "onoise."):
        if name.startswith(prefix):
            path = name[len(prefix):]
            return path.rsplit(".", 1)[0] if "." in path else path
    if name.startswith("onoise_"):
        return name[len("onoise_"):]
    return None


def noise_contributors(plot):
    """Input-referred noise of each device at the plot's one frequency, largest first."""
    total_out = float(np.real(plot["onoise_spectrum"])[0])
    total_in = float(np.real(plot["inoise_spectrum"])[0])
    if total_out <= 0 or total_in <= 0:
        raise MeasureError("noise plot has no output or input noise")
    gain = total_out / total_in
    shares = {}
    for name in plot.names:
        device = _device(name)
        if device is None:
            continue
        value = float(np.real(plot[name])[0]) / gain
        shares[device] = math.hypot(shares.get(device, 0.0), value)
    return sorted(shares.items(), key=lambda item: -item[1])


def noise_figures(directory):
    spot = _plot(directory, "noise_10meg.raw")
    vn = float(np.real(spot["inoise_spectrum"])[0])
    figures = {"vn_nv": vn * 1e9}

    input_rms = _noise_rms(_plot(directory, "noise_spectrum.raw"),
                           _plot(directory, "noise_gain.raw"))
    figures["vn_rms_uv"] = input_rms * 1e6
    figures["noise_bw_mhz"] = (input_rms / vn) ** 2 / 1e6
    figures["contributors"] = noise_contributors(spot)
    return figures


# ---- idd ----------------------------------------------------------------------

def idd_figures(directory):
    plot = _plot(directory, "idd.raw")
    current = -plot["i(vsup)"]
    # vb against its replica shows that rssi_top closes the buffer's loop
    vb_error = plot["v(xdut.vb)"] - plot["v(xdut.xbias.replica)"]
    return {"idd_ua": 1e6 * mean_over_periods(plot["time"], current, IF_HZ, 3e-6, 10),
            "vb_err_mv": 1e3 * mean_over_periods(plot["time"], vb_error, IF_HZ, 3e-6, 10)}



# ---- supply drop ----------------------------------------------------------------

CHAIN_PREFIX = "xdut.xchain."
SUPPLY_NETS = ("vdd", "vss")
DROP_NETLIST = "cells.spice"
BLOCK_NET = re.compile(r"^x(lna|g\d+|r\d+)_")
TAP_NET = re.compile(r"^t\d+[pn]")


def _node(name):
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def supply_blocks(lines):
    """The block of each supply piece that a device of the chain touches.

    A device belongs to the block whose local nets it has (xlna_, xg3_, xr7_ and so
    on), or to the taps; devices on supply and port nets alone are left out.
    """
    blocks = {}
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        nets = [word for word in words[1:] if "=" not in word][:-1]
        owner = next((match.group(1) for match in map(BLOCK_NET.match, nets) if match), None)
        if owner is None and any(TAP_NET.match(net) for net in nets):
            owner = "tap"
        if owner is None:
            continue
        for net in nets:
            if net.split("__")[0] in SUPPLY_NETS and "__" in net:
                blocks.setdefault(net, set()).add(owner)
    return blocks


def supply_drop_figures(directory):
    """Worst drop of vdd and rise of vss at the devices of each block of the chain.

    An RC extraction names each piece of a net NET__*, so a netlist without such pieces
    is refused, because it would show no drop at all. The pieces are given to blocks
    by the devices on them, from the netlist that the run simulated.
    """
    plot = _plot(directory, "supply_drop.raw")
    netlist = Path(directory) / DROP_NETLIST
    if not netlist.is_file():
        raise MeasureError(f"no netlist {DROP_NETLIST} in the run folder")
    blocks = supply_blocks(netlist.read_text().splitlines())
    values = {_node(name): float(np.real(plot[name][0])) for name in plot.names}
    if "vdd" not in values:
        raise MeasureError("no supply node vdd in the operating point")
    supply = {"vdd": values["vdd"], "vss": 0.0}
    figures, per_block = {}, {}
    for net in SUPPLY_NETS:
        prefix = f"{CHAIN_PREFIX}{net}__"
        pieces = {node[len(CHAIN_PREFIX):]: value for node, value in values.items()
                  if node.startswith(prefix)}
        if not pieces:
            raise MeasureError(f"no pieces of {net} in the chain, so the netlist carries "
                               f"no wire resistance")
        sign = 1.0 if net == "vdd" else -1.0
        drops = {piece: sign * (supply[net] - value) for piece, value in pieces.items()}
        figures[f"{net}_drop_mv"] = 1e3 * max(drops.values())
        for piece, drop in drops.items():
            for owner in blocks.get(piece, ()):
                per_block[owner] = max(per_block.get(owner, -math.inf), drop)
    if not per_block:
        raise MeasureError("no device of the chain sits on a supply piece")
    figures["supply_drop_mv"] = max(figures["vdd_drop_mv"], figures["vss_drop_mv"])
    for owner in sorted(per_block):
        figures[f"drop_{owner}_mv"] = 1e3 * per_block[owner]
    return figures


# ---- ringdown -----------------------------------------------------------------

BURST_END = 3e-6
RING_WINDOW = (BURST_END + 8e-6, BURST_END + 10e-6)
MIN_BURST_V = 0.1


def ringdown_figures(directory):
    plot = _plot(directory, "ringdown.raw")
    time = plot["time"]
    output = plot["v(limp)"] - plot["v(limn)"]
    burst = peak_abs(time, output, 1.5e-6, 2.5e-6)
    if burst < MIN_BURST_V:
        raise MeasureError(f"limiter output reached only {burst * 1e3:.1f} mV during the "
                           f"burst, so the quiet window proves nothing")
    return {"burst_mv": 1e3 * burst,
            "ring_mv": 1e3 * peak_abs(time, output, *RING_WINDOW)}


# ---- startup ------------------------------------------------------------------

STARTUP_TOLERANCE = 10e-3


def startup_figures(directory):
    plot = _plot(directory, "startup.raw")
    time, rssi, supply = plot["time"], plot["v(rssi)"], plot["v(vdd)"]
    target = 0.9 * float(supply[-1])
    above = np.nonzero(supply >= target)[0]
    if not above.size:
        raise MeasureError("supply never reached 90% of its final value")
    t_supply = float(time[above[0]])
    ends, means = _period_means(time, rssi)
    final = float(np.mean(means[-10:]))
    return {"rssi_final_v": final,
            "settle_us": 1e6 * settle_time(ends, means, final, STARTUP_TOLERANCE, t_supply)}


# ---- offset -------------------------------------------------------------------

OFFSET_END = 6e-6


def _offset_reading(directory, name):
    plot = _plot(directory, name)
    return mean_over_periods(plot["time"], plot["v(rssi)"], IF_HZ, OFFSET_END, WINDOW_PERIODS)


def offset_figures(directory):
    nominal_60 = _offset_reading(directory, "offset_nom_m60.raw")
    nominal_20 = _offset_reading(directory, "offset_nom_m20.raw")
    slope = (nominal_20 - nominal_60) / 40.0
    if not slope >= 5e-3:
        raise SlopeError(f"nominal RSSI slope {slope * 1e3:.3f} mV/dB between -60 and "
                         f"-20 dBm is below 5 mV/dB")
    deviations = [(_offset_reading(directory, f"offset_mm_m60_{tag}.raw") - nominal_60) / slope
                  for tag in ("dcm50", "dc0", "dcp50")]
    at_20 = (_offset_reading(directory, "offset_mm_m20_dc0.raw") - nominal_20) / slope
    return {"dev_db": abs(worst(deviations)),
            "dev_signed_db": worst(deviations),
            "dev_m20_db": at_20,
            "slope_mv_db": slope * 1e3,
            "rssi_nom_m60_v": nominal_60}


# ---- supply dip ---------------------------------------------------------------

DIP_START = 15e-6
DIP_END = 16.2e-6
DIP_DEPTH = 0.3
# 1 dB at 10.6 mV/dB, the first chain's slope at tt; the slope is now 9.9 to 14.2 mV/dB
DIP_SLOPE = 10.6e-3
DIP_VB_BAND = 10e-3
# the aid and the boost count as let go below this current
DIP_OFF = 1e-9


def dip_figures(directory):
    plot = _plot(directory, "dip.raw")
    time, rssi, supply = plot["time"], plot["v(rssi)"], plot["v(vdd)"]
    nominal = float(supply[0])
    if float(np.min(supply)) > nominal - 0.9 * DIP_DEPTH:
        raise MeasureError(f"the supply fell only to {float(np.min(supply)):.3f} V from "
                           f"{nominal:.3f} V")
    before = mean_over_periods(time, rssi, IF_HZ, DIP_START, WINDOW_PERIODS)
    after = mean_over_periods(time, rssi, IF_HZ, float(time[-1]), WINDOW_PERIODS)
    ends, means = _period_means(time, rssi, DIP_START)
    during = ends <= DIP_END + 20e-6
    worst_mean = worst(means - before)

    figures = {"rssi_before_v": before,
               "rssi_after_v": after,
               "dip_peak_db": worst_mean / DIP_SLOPE,
               "shift_db": (after - before) / DIP_SLOPE,
               "shift_20us_db": float((means[during][-1] - before) / DIP_SLOPE),
               "recover_us": 1e6 * settle_time(ends, means, before, DIP_SLOPE, DIP_END)}

    vb = plot["v(xdut.vb)"]
    vb_before = mean_over_periods(time, vb, IF_HZ, DIP_START, WINDOW_PERIODS)
    figures["vb_dip_mv"] = 1e3 * worst(vb[time >= DIP_START] - vb_before)
    vb_ends, vb_means = _period_means(time, vb, DIP_START)
    figures["vb_settle_us"] = 1e6 * settle_time(vb_ends, vb_means, vb_before, DIP_VB_BAND,
                                                DIP_END)

    late = time >= float(time[-1]) - 5e-6
    for name in ("aid", "boost"):
        current = np.abs(plot[f"i({name})"])
        on = np.nonzero(current > DIP_OFF)[0]
        figures[f"{name}_peak_ua"] = 1e6 * float(np.max(current[time >= DIP_START]))
        figures[f"{name}_end_na"] = 1e9 * float(np.max(current[late]))
        figures[f"{name}_off_us"] = (1e6 * max(float(time[on[-1]]) - DIP_END, 0.0)
                                     if on.size else 0.0)
    return figures


# ---- loop ---------------------------------------------------------------------

# each feedback loop: raw file, returned node, injected node
LOOPS = {
    "vb_buffer": ("loop_vb.raw", "v(vb)", "v(vbsense)"),
}


def loop_figures(directory):
    loops = {}
    for name, (raw, returned, injected) in LOOPS.items():
        plot = _plot(directory, raw)
        drive = plot[injected]
        if np.any(np.abs(drive) == 0):
            raise MeasureError(f"{name}: no drive on {injected}")
        loops[name] = (np.real(plot["frequency"]), -plot[returned] / drive)
    figures = {}
    for name, (frequency, gain) in loops.items():
        figures[f"dc_gain_{name}_db"] = float(20 * math.log10(abs(gain[0])))
    _, margin, unity = least_margin(loops)
    figures["pm_deg"] = margin
    figures["f_unity_khz"] = unity / 1e3
    return figures


# ---- scatter of the paired noisy readings, outside CI ------------------------

NOISY_DRAWS = 6


def noisy_draws_figures(directory):
    """Lifts at -75, -70 and -65 dBm over several draws of the input noise, each read
    as the sweep reads it (paired with its negative), against silent runs of the same
    schedules. Prints the mean lift, the scatter of the paired readings and the
    scatter that single runs would have had."""
    density = density_at_if(_plot(directory, "draws_noise.raw"))
    schedules = ((NOISY_LEVELS, list(zip(NOISY_END, NOISY_WINDOW)), "draws_silent.raw",
                  "draws_{}.raw", "draws_neg_{}.raw"),
                 ((WIDE_LEVEL,), [(WIDE_END, WIDE_WINDOW)], "draws_wide_silent.raw",
                  "draws_wide_{}.raw", "draws_wide_neg_{}.raw"))
    silent_runs = [_window_readings(_plot(directory, schedule[2]), schedule[1])
                   for schedule in schedules]
    slope = (silent_runs[0][1] - silent_runs[0][0]) / (NOISY_LEVELS[1] - NOISY_LEVELS[0])
    if not slope >= MIN_SLOPE_V_PER_DB:
        raise SlopeError(f"slope {slope * 1e3:.2f} mV/dB between -70 and -65 dBm")

    figures = {}
    for (levels, windows, _, positive, negative), silent in zip(schedules, silent_runs):
        pairs, singles = [], []
        for draw in range(1, NOISY_DRAWS + 1):
            reading, odd = pair_readings(directory, (positive.format(draw), negative.format(draw)),
                                         density, windows)
            pairs.append((reading - silent) / slope)
            singles += [(reading + odd - silent) / slope, (reading - odd - silent) / slope]
        pairs, singles = np.array(pairs), np.array(singles)
        for index, level in enumerate(levels):
            label = _label(level)
            figures[f"lift_{label}_db"] = float(np.mean(pairs[:, index]))
            figures[f"pair_sigma_{label}_db"] = float(np.std(pairs[:, index], ddof=1))
            figures[f"single_sigma_{label}_db"] = float(np.std(singles[:, index], ddof=1))
            for draw, value in enumerate(pairs[:, index], 1):
                figures[f"lift_{label}_draw{draw}_db"] = float(value)
    return figures


# ---- RSSI against frequency, outside CI ----------------------------------------

# staircase of sweep_freq: level k holds until 12 + 10k us and is read over its last 1 us
FREQUENCY_LEVELS = SWEEP_LEVELS
FREQUENCY_FIRST_END = 12e-6
FREQUENCY_STEP = 10e-6
FREQUENCY_WINDOW = 1e-6
FREQUENCY_REFERENCE_MHZ = 10
FREQUENCY_OFFSETS_MHZ = (8, 12)
# the tone read back from v(emf) must carry its level within this fraction
TONE_TOLERANCE = 0.01


def frequency_window_end(index):
    return FREQUENCY_FIRST_END + FREQUENCY_STEP * index


def frequency_readings(directory, megahertz):
    """RSSI reading at each level of the staircase run at one frequency, after
    checking that the run's tone has that frequency and the staircase's levels."""
    plot = _plot(directory, f"sweep_freq_{megahertz}.raw")
    time, frequency = plot["time"], megahertz * 1e6
    periods = int(round(FREQUENCY_WINDOW * frequency))
    readings = []
    for index, level in enumerate(FREQUENCY_LEVELS):
        end = frequency_window_end(index)
        tone = tone_amplitude(time, plot["v(emf)"], frequency, end, periods)
        expected = dbm_to_peak(level)
        if not abs(tone / expected - 1.0) <= TONE_TOLERANCE:
            raise MeasureError(f"sweep_freq_{megahertz}.raw: {level} dBm carries "
                               f"{tone * 1e6:.2f} uV at {megahertz} MHz, "
                               f"{expected * 1e6:.2f} uV expected")
        readings.append(mean_over_periods(time, plot["v(rssi)"], frequency, end, periods))
    return np.array(readings)


def sweep_freq_figures(directory):
    """Reading at 8 and 12 MHz less the 10 MHz reading of the same schedule, at every
    level, in dB of the 10 MHz line's slope, and the worst of each."""
    levels = np.array(FREQUENCY_LEVELS, dtype=float)
    reference = frequency_readings(directory, FREQUENCY_REFERENCE_MHZ)
    _, slope, _ = conformity(levels, reference, -70, -20)

    figures = {"slope_mv_db": 1e3 * slope}
    worst_errors = []
    for megahertz in FREQUENCY_OFFSETS_MHZ:
        errors = (frequency_readings(directory, megahertz) - reference) / slope
        for level, error in zip(FREQUENCY_LEVELS, errors):
            figures[f"err_{megahertz}mhz_{_label(level)}_db"] = float(error)
        figures[f"worst_{megahertz}mhz_db"] = float(worst(errors))
        worst_errors.append(figures[f"worst_{megahertz}mhz_db"])
    figures["worst_db"] = abs(worst(worst_errors))
    return figures


BENCHES = {
    "sweep": sweep_figures,
    "ac": ac_figures,
    "chain": chain_figures,
    "noise": noise_figures,
    "idd": idd_figures,
    "ringdown": ringdown_figures,
    "startup": startup_figures,
    "offset": offset_figures,
    "loop": loop_figures,
    "dip": dip_figures,
    "noisy_draws": noisy_draws_figures,
    "supply_drop": supply_drop_figures,
    "sweep_freq": sweep_freq_figures,
}
