"""Phase noise and jitter estimate"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
OFFSET_LOW = 10e3
OFFSET_HIGH = 100e6


def _finite_array(values, name):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


# impulse sensitivity function

def kick_phase_shift(edges, kick_time, settle_cycles=2, fit_edges=3):
    """Lasting phase shift (rad, advance positive) of a clock after a kick at kick_time.

    The edges before the kick and the edges after settle_cycles are fitted
    by two lines of one common period. Returns (shift, period, phase of the
    kick after the last edge before it, in rad).
    """
    edges = _finite_array(edges, "edges")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not increasing")
    before = edges[edges <= kick_time][-fit_edges:]
    later = edges[edges > kick_time]
    after = later[settle_cycles:settle_cycles + fit_edges]
    if len(before) < fit_edges or len(after) < fit_edges:
        raise ValueError(f"too few edges around the kick at {kick_time:.4e} s")

    # fit both lines with a shared slope
    first = np.searchsorted(edges, before[0])
    index_before = np.searchsorted(edges, before) - first
    index_after = np.searchsorted(edges, after) - first
    rows = len(before) + len(after)
    matrix = np.zeros((rows, 3))
    matrix[:len(before), 0] = 1
    matrix[len(before):, 1] = 1
    matrix[:, 2] = np.concatenate([index_before, index_after])
    solution = np.linalg.lstsq(matrix, np.concatenate([before, after]), rcond=None)[0]
    period = solution[2]
    delay = solution[1] - solution[0]
    theta = 2 * math.pi * (kick_time - before[-1]) / period
    return -2 * math.pi * delay / period, period, theta


def isf_from_kicks(theta, shift, charge, q_max):
    """Gamma(theta) = delta_phi * q_max / delta_q, sorted by phase in [0, 2 pi)."""
    theta = np.mod(_finite_array(theta, "theta"), 2 * math.pi)
    shift = _finite_array(shift, "shift")
    if theta.shape != shift.shape:
        raise ValueError("theta and shift differ in length")
    if charge <= 0 or q_max <= 0:
        raise ValueError("charge and q_max must be positive")
    order = np.argsort(theta)
    return theta[order], shift[order] * q_max / charge


def isf_at(theta_table, gamma_table, theta):
    """Periodic linear interpolation of a sampled ISF."""
    theta_table = _finite_array(theta_table, "theta table")
    gamma_table = _finite_array(gamma_table, "gamma table")
    if len(theta_table) < 4:
        raise ValueError("an ISF needs at least four samples")
    return np.interp(np.mod(theta, 2 * math.pi), theta_table, gamma_table, period=2 * math.pi)


def isf_statistics(theta_table, gamma_table, points=3600):
    """(Gamma_rms, Gamma_dc) of a sampled ISF over one cycle."""
    grid = np.linspace(0, 2 * math.pi, points, endpoint=False)
    gamma = isf_at(theta_table, gamma_table, grid)
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


# free-running ring

def ring_phase_noise(offset, white, flicker, q_max):
    """L(f) in 1/Hz from ISF-weighted current noise densities in A^2/Hz.

    white is the cycle mean of (Gamma i_n)^2, flicker the square of the cycle
    mean of Gamma i_n, each at the offset frequency.
    """
    offset = _finite_array(offset, "offset")
    white = _finite_array(white, "white")
    flicker = _finite_array(flicker, "flicker")
    if np.any(offset <= 0):
        raise ValueError("offsets must be positive")
    omega = 2 * math.pi * offset
    scale = 1 / (2 * q_max ** 2 * omega ** 2)
    return white * scale, flicker * scale


def flicker_corner(offset, white_part, flicker_part):
    """Offset where the 1/f^3 part falls to the 1/f^2 part, log-interpolated."""
    offset = _finite_array(offset, "offset")
    ratio = _finite_array(flicker_part, "flicker part") / _finite_array(white_part, "white part")
    if np.any(ratio <= 0):
        raise ValueError("both parts must be positive")
    log_ratio = np.log(ratio)
    if log_ratio[0] <= 0:
        return float(offset[0])
    if log_ratio[-1] > 0:
        return float(offset[-1])
    k = int(np.nonzero(log_ratio <= 0)[0][0])
    fraction = log_ratio[k - 1] / (log_ratio[k - 1] - log_ratio[k])
    return float(math.exp(math.log(offset[k - 1]) + fraction * math.log(offset[k] / offset[k - 1])))


def dbc(value):
    return 10 * np.log10(value)


# loop transfers

def loop_gain(frequency, parameters):
    """Open-loop gain G(j 2 pi f) of the sampling loop.

    parameters: held_gain (V/s of ring timing), gm (A/V), k, n, r, c1, c2,
    kvco (Hz/V), fref (Hz) and optionally alpha, the hold's memory.
    """
    p = parameters
    f0 = p["n"] * p["fref"]
    detector = p["held_gain"] * p["gm"] * p["k"] / p["n"] / (2 * math.pi * f0)
    s = 2j * math.pi * _finite_array(frequency, "frequency")
    zero = p["r"] * p["c1"]
    pole = p["r"] * p["c1"] * p["c2"] / (p["c1"] + p["c2"])
    impedance = (1 + s * zero) / (s * (p["c1"] + p["c2"]) * (1 + s * pole))
    memory = p.get("alpha", 0.0)
    if not 0 <= memory < 1:
        raise ValueError(f"detector memory {memory} outside 0 to 1")
    hold = (1 - memory) / (1 - memory * np.exp(-s / p["fref"]))
    return detector * hold * impedance * 2 * math.pi * p["kvco"] / s * np.exp(-s / (2 * p["fref"]))


def closed_loop_bandwidth(parameters, low=1e3, high=1e9):
    """Highest frequency where |G/(1+G)| is still above 1/sqrt(2)."""
    grid = np.logspace(math.log10(low), math.log10(high), 6001)
    gain = loop_gain(grid, parameters)
    response = np.abs(gain / (1 + gain))
    above = np.nonzero(response >= 1 / math.sqrt(2))[0]
    if len(above) == 0 or above[-1] == len(grid) - 1:
        raise ValueError("closed-loop response has no -3 dB point in the grid")
    k = above[-1]
    fraction = (response[k] - 1 / math.sqrt(2)) / (response[k] - response[k + 1])
    return float(grid[k] * (grid[k + 1] / grid[k]) ** fraction)


def loop_sources(frequency, ring_l, parameters):
    """Output single-sideband phase noise (1/Hz) of every source of the closed loop.

    ring_l is the free-running ring's L(f) on the same grid. The detector's
    samplers, the transconductor, the filter resistor and the reference come
    from parameters: temperature (K), c_hold (F), gm_noise (V^2/Hz at the
    transconductor's input) and reference_l (1/Hz at fref). Where parameters
    hold phs_timing and output_timing (timing variance of one edge, s^2), the
    ph_s buffer enters at the detector and the output path outside the loop.
    """
    p = parameters
    frequency = _finite_array(frequency, "frequency")
    ring_l = _finite_array(ring_l, "ring L")
    f0 = p["n"] * p["fref"]
    gain = loop_gain(frequency, p)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    volts_per_radian = p["held_gain"] / (2 * math.pi * f0)
    kt = BOLTZMANN * p["temperature"]

    # main and dummy holds, sampled and held at fref
    sampler_voltage = 2 * (2 * kt / p["c_hold"]) / p["fref"]
    sampler = sampler_voltage / volts_per_radian ** 2 / 2 * low_pass

    # transconductor, on for k of n ring periods
    # Its gated noise current has D = k/n of its power while the mean transconductance is
    # D gm, so referred to the held voltage the noise grows as 1/D.
    transconductor = p["gm_noise"] / (p["k"] / p["n"]) / volts_per_radian ** 2 / 2 * low_pass

    # filter resistor in series with C1
    s = 2j * math.pi * frequency
    divider = (1 / (s * p["c2"])) / (p["r"] + 1 / (s * p["c1"]) + 1 / (s * p["c2"]))
    vco = 2 * math.pi * p["kvco"] / s
    resistor = 4 * kt * p["r"] * np.abs(divider * vco) ** 2 / 2 * high_pass

    # reference, multiplied by n in phase
    reference = p["reference_l"] * p["n"] ** 2 * low_pass

    sources = {
        "ring": ring_l * high_pass,
        "filter resistor": resistor,
        "detector samplers": sampler,
        "transconductor": transconductor,
        "reference": reference,
    }

    # edge timing noise of the ph_s buffer at the detector input and of the output path
    if "phs_timing" in p:
        sources["ph_s buffer"] = edge_timing_phase_noise(frequency, p["phs_timing"], f0, p["fref"]) * low_pass
    if "output_timing" in p:
        sources["ph_o and output buffer"] = edge_timing_phase_noise(frequency, p["output_timing"], f0, f0)
    return sources


def edge_timing_phase_noise(frequency, variance, f0, edge_rate):
    """L(f) of white timing noise of the given variance (s^2) on edges at edge_rate.

    The sampled timing error spreads its variance evenly from 0 to edge_rate / 2,
    so its one-sided density is 2 variance / edge_rate, and in phase of f0 it is
    (2 pi f0)^2 times that. L(f) is half the phase density.
    """
    frequency = _finite_array(frequency, "frequency")
    if variance < 0 or edge_rate <= 0 or f0 <= 0:
        raise ValueError("timing variance must not be negative and rates must be positive")
    density = 2 * variance / edge_rate * (2 * math.pi * f0) ** 2
    return np.full_like(frequency, density / 2)


# integrated jitter

def rms_jitter(frequency, ssb, f0, low=OFFSET_LOW, high=OFFSET_HIGH):
    """sigma_t = sqrt(2 * integral of L df) / (2 pi f0), trapezoids on a log grid."""
    frequency = _finite_array(frequency, "frequency")
    ssb = _finite_array(ssb, "L")
    if frequency.shape != ssb.shape:
        raise ValueError("frequency and L differ in length")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not increasing")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"grid {frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses the band")
    if np.any(ssb < 0):
        raise ValueError("negative phase noise")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    f = frequency[inside]
    power = np.trapezoid(ssb[inside] * f, np.log(f))
    return math.sqrt(2 * power) / (2 * math.pi * f0)


def offset_grid(points_per_decade=40, low=OFFSET_LOW, high=OFFSET_HIGH):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(round(decades * points_per_decade)) + 1)


def budget(frequency, sources, f0):
    """Each source's rms jitter (s) and share of the total variance, and the total."""
    if not sources:
        raise ValueError("no sources")
    jitter = {name: rms_jitter(frequency, ssb, f0) for name, ssb in sources.items()}
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    if total <= 0:
        raise ValueError("zero total jitter")
    share = {name: value ** 2 / total ** 2 for name, value in jitter.items()}
    return jitter, share, total
