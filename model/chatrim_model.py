"""Behavioural model of chatrim: loop, step, slew, gain error, noise and offset with trim."""

import math
from dataclasses import dataclass

import numpy as np


class ModelError(Exception):
    pass


LN_1000 = math.log(1000.0)
SETTLE_BAND = 1e-3

# kit mismatch coefficients, from the SG13G2 model cards (MOS mismatch parameters, rppd model)
MOS_AVT = {"nmos": 3.9e-3, "pmos": 2.2e-3}  # V um
MOS_ABETA = {"nmos": 0.005, "pmos": 0.0033}  # um
RPPD_SHEET_PCT = 1.5  # % um
RPPD_EDGE_UM = 0.01


# open loop

@dataclass
class OpenLoop:
    """Open-loop gain in the s domain, frequencies in rad/s:

        H(s) = A0 (1 + s/zm) (1 + s/zf) (1 - s/zr)
               / ((1 + s/p1) (1 + s/pm) (1 + s/pf) (1 + 2 zeta s/wn + s^2/wn^2))

    p1 is the dominant pole of the Miller capacitor, wn and zeta the non-dominant pair
    that current-buffer compensation leaves, pm and zm the doublet of the mirror side,
    pf and zf a second doublet above it, and zr a right-half-plane zero above the pair's
    frequency. The loop gain takes the same form, with beta0 A0 as its DC value.
    """

    a0: float
    p1: float
    pm: float
    zm: float
    wn: float
    zeta: float
    zr: float
    pf: float = 1e15
    zf: float = 1e15

    def check(self):
        for name in ("a0", "p1", "pm", "zm", "wn", "zeta", "zr", "pf", "zf"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise ModelError(f"open loop: {name} = {value} is not a positive number")
        if self.p1 >= min(self.pm, self.pf, self.wn):
            raise ModelError(f"open loop: the dominant pole {self.p1:.4g} rad/s is not the lowest")
        return self

    def polynomials(self):
        """Numerator and denominator in powers of s, highest first."""
        numerator = self.a0 * np.polymul(np.polymul([1 / self.zm, 1.0], [1 / self.zf, 1.0]), [-1 / self.zr, 1.0])
        denominator = np.polymul(np.polymul(np.polymul([1 / self.p1, 1.0], [1 / self.pm, 1.0]), [1 / self.pf, 1.0]),
                                 [1 / self.wn**2, 2 * self.zeta / self.wn, 1.0])
        return numerator, denominator

    def __call__(self, s):
        numerator, denominator = self.polynomials()
        return np.polyval(numerator, s) / np.polyval(denominator, s)

    def gain_bandwidth(self):
        return self.a0 * self.p1


def unity_crossing(function, low, high, per_decade=200):
    """Frequency in rad/s where |function(j w)| first falls through 1, scanned upwards on a
    log grid and then bisected in log w inside the first bracket."""
    if not (0 < low < high and math.isfinite(high)):
        raise ModelError(f"no search range for the unity crossing: {low:.4g} to {high:.4g} rad/s")
    grid = np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 2)
    above = np.abs(function(1j * grid)) > 1
    if not above[0] or above[-1]:
        raise ModelError("the gain does not cross unity inside the search range")

    # only the first bracket is bisected, since the pair's resonance can lift the gain above unity
    # again past the crossing and a bisection over the whole range may then settle on a later one
    first = int(np.argmin(above))
    low, high = math.log(grid[first - 1]), math.log(grid[first])
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(function(1j * math.exp(middle))) > 1:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


def unity_gain_hz(loop):
    return unity_crossing(loop, loop.p1 * 1e-3, loop.wn * 1e3) / (2 * math.pi)


def phase_margin_deg(gain):
    """Phase margin and crossover (Hz) of a loop gain T, at its first crossing."""
    unity = unity_crossing(gain, gain.p1 * 1e-3, gain.wn * 1e3)
    phase = math.degrees(np.angle(gain(1j * unity)))
    return 180.0 + phase, unity / (2 * math.pi)


def error_pct(value, reference):
    """Deviation of value from a positive reference, in percent of the reference."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0:
        raise ModelError(f"no error of {value} against the reference {reference}")
    return abs(value - reference) / reference * 100


# closed-loop step

def closed_loop(gain):
    """T / (1 + T) as numerator and denominator polynomials, the closed loop over 1/beta0."""
    numerator, denominator = gain.polynomials()
    return numerator, np.polyadd(denominator, numerator)


def step_response(gain, times):
    """Closed-loop response T/(1 + T) to a unit step, from the residues of the closed loop."""
    numerator, denominator = closed_loop(gain)
    poles = np.roots(denominator)
    if np.any(poles.real >= 0):
        raise ModelError("the closed loop has a pole in the right half plane")
    derivative = np.polyder(denominator)
    final = np.polyval(numerator, 0) / np.polyval(denominator, 0)
    response = np.full(len(times), final, dtype=complex)
    for pole in poles:
        residue = np.polyval(numerator, pole) / (pole * np.polyval(derivative, pole))
        response += residue * np.exp(pole * times)
    return response.real, final


def settle_time(times, response, final, band=SETTLE_BAND):
    """Time after which the response stays within band (relative) of its final value."""
    outside = np.nonzero(np.abs(response - final) > band * abs(final))[0]
    if len(outside) == 0:
        raise ModelError("the response never leaves the band")
    last = outside[-1]
    if last >= len(times) - 1:
        raise ModelError("the response has not settled by the end of the window")
    t0, t1 = times[last], times[last + 1]
    e0 = abs(response[last] - final) - band * abs(final)
    e1 = abs(response[last + 1] - final) - band * abs(final)
    return t0 + (t1 - t0) * e0 / (e0 - e1)


def slew_rate(tail_current, fold_current, load_current, cc, c_out):
    """Slew in V/s: the first stage drives Cc with the smaller of tail and fold current,
    and the second stage's fixed load current charges the output and Cc."""
    first = min(tail_current, fold_current) / cc
    second = load_current / (c_out + cc)
    return min(first, second)


def model_settle_ns(gain, output_step, slew, stop=1e-6, points=200001):
    """0.1 % settling of an output step (V), slew-limited where the linear response is
    faster than slew. The slewed part is taken at the closed loop's slowest time
    constant: the output slews until the linear slope falls to the slew rate."""
    times = np.linspace(0.0, stop, points)
    response, final = step_response(gain, times)
    linear = settle_time(times, response, final)
    steepest = np.max(np.abs(np.diff(response))) / (times[1] - times[0]) * output_step / abs(final)
    if steepest <= slew:
        return linear * 1e9
    poles = np.roots(closed_loop(gain)[1])
    tau = 1 / np.min(np.abs(poles.real))
    slewing = max(output_step - slew * tau, 0.0) / slew
    remaining = min(slew * tau, output_step)
    return (slewing + tau * math.log(remaining / (SETTLE_BAND * output_step))) * 1e9


# fits to the block runs

def fit_rational(freq, gain, zeros, poles, iterations=12):
    """Least-squares fit of a rational function with a constant term of 1 in its
    denominator, reweighted by the previous denominator (Sanathanan and Koerner).
    Returns numerator and denominator in powers of s (rad/s), highest first."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or len(freq) != len(gain) or len(freq) < 2 * (zeros + poles + 1):
        raise ModelError("too few points for the fit")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise ModelError("the data hold a NaN or infinite value")
    scale = 2 * math.pi * freq[-1]
    s = 2j * math.pi * freq / scale
    weight = np.ones(len(s))
    for _ in range(iterations):
        columns = [s**k for k in range(zeros + 1)] + [-gain * s**k for k in range(1, poles + 1)]
        matrix = np.array(columns).T * weight[:, None]
        target = gain * weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[: zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1 / np.abs(np.polyval(denominator[::-1], s))
    numerator = np.array([c / scale**k for k, c in enumerate(numerator)])[::-1]
    denominator = np.array([c / scale**k for k, c in enumerate(denominator)])[::-1]
    return numerator, denominator


def fit_open_loop(freq, gain):
    """Fit the open loop's nine parameters to a measured response (up to a few times the UGF).
    The loop gain is fitted the same way."""
    gain = np.asarray(gain, dtype=complex)
    if len(gain) < 8 or abs(gain[0]) <= 1 or abs(gain[-1]) >= 1:
        raise ModelError("open-loop data do not cross unity gain")
    numerator, denominator = fit_rational(freq, gain, 3, 5)
    zeros = np.roots(numerator)
    poles = np.roots(denominator)
    if np.any(poles.real >= 0):
        raise ModelError("open-loop fit has a pole in the right half plane")
    if np.any(np.abs(zeros.imag) > 1e-6 * np.abs(zeros)) or not (np.sum(zeros.real < 0) == 2):
        raise ModelError(f"open-loop fit does not give two left- and one right-half-plane zero: {zeros}")
    real = sorted((p.real for p in poles if abs(p.imag) <= 1e-6 * abs(p)), key=abs)
    pair = [p for p in poles if abs(p.imag) > 1e-6 * abs(p)]
    if not pair:
        pair = real[3:]
        real = real[:3]
    if len(real) != 3 or len(pair) != 2:
        raise ModelError(f"open-loop fit does not give three real poles and a pair: {poles}")
    wn = math.sqrt((pair[0] * pair[1]).real)
    zeta = -(pair[0] + pair[1]).real / (2 * wn)
    left = sorted(-zeros[zeros.real < 0].real)
    a0 = np.polyval(numerator, 0) / np.polyval(denominator, 0)
    return OpenLoop(a0=float(a0.real), p1=-real[0], pm=-real[1], zm=float(left[0]), wn=wn, zeta=zeta,
                    zr=float(zeros[zeros.real > 0][0].real), pf=-real[2], zf=float(left[1])).check()


# gain error

def closed_loop_gain(beta, a0):
    return 1 / beta / (1 + 1 / (beta * a0))


def output_error(levels, gains, beta, residue, trim_level):
    """Output error against 4 x input at each level for a part trimmed at trim_level.

    The search nulls v(inp) - v(inm) at trim_level, out/A0 there included, so the
    error at another level comes from the change of out/A0 and from beta itself.
    gains maps each level to the open-loop gain A0 at that level. beta and residue
    may be arrays of parts; the result has one row for each level.
    """
    beta = np.asarray(beta, dtype=float)
    residue = np.asarray(residue, dtype=float)
    held = (trim_level - residue) / (beta * gains[trim_level])
    return np.array([(level - residue + held) / (beta + 1 / gains[level]) - 4 * level for level in levels])


def divider_ratio_sigma(units_top, units_bottom, width_um, length_um):
    """Relative sigma of beta for a divider of equal rppd units."""
    unit = math.sqrt(RPPD_SHEET_PCT**2 + (100 * RPPD_EDGE_UM / width_um) ** 2
                     + (100 * RPPD_EDGE_UM / length_um) ** 2) / math.sqrt(width_um * length_um) / 100
    beta = units_bottom / (units_top + units_bottom)
    return (1 - beta) * unit * math.sqrt(1 / units_top + 1 / units_bottom)


# noise

def noise_density(freq, white, corner):
    """Input-referred density in V/rtHz: a white floor and a 1/f corner."""
    return np.sqrt(white**2 * (1 + corner / np.asarray(freq, dtype=float)))


def fit_noise(freq, density, high=2e6):
    """White level (V/rtHz) and 1/f corner (Hz) fitted to a .noise spectrum below high."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(freq) != len(density) or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ModelError("noise data are missing or not positive")
    band = freq <= high
    if band.sum() < 4:
        raise ModelError("too few noise points below the fit limit")
    power = density[band] ** 2
    matrix = np.array([np.ones(band.sum()), 1 / freq[band]]).T / power[:, None]
    (floor, flicker), *_ = np.linalg.lstsq(matrix, np.ones(band.sum()), rcond=None)
    if floor <= 0 or flicker < 0:
        raise ModelError("noise fit gives a negative term")
    return math.sqrt(floor), flicker / floor


# offset and trim

@dataclass
class Device:
    kind: str
    width_um: float
    length_um: float
    gm: float
    current: float

    def vth_sigma(self):
        return MOS_AVT[self.kind] / math.sqrt(self.width_um * self.length_um)

    def current_sigma(self):
        """Relative drain-current sigma of the device alone: threshold and current factor."""
        beta = MOS_ABETA[self.kind] / math.sqrt(self.width_um * self.length_um)
        return math.hypot(self.gm / abs(self.current) * self.vth_sigma(), beta)


def offset_sigma(groups, gm_input):
    """Input-referred offset sigma (V): every device's current error over the pair's gm.

    groups maps a name to its devices. Cascodes are left out, since their current
    errors are degenerated by the device below.
    """
    if gm_input <= 0:
        raise ModelError("input transconductance is not positive")
    terms = {}
    for name, devices in groups.items():
        if not devices:
            raise ModelError(f"no devices in the group {name}")
        terms[name] = math.sqrt(sum((d.current_sigma() * abs(d.current) / gm_input) ** 2 for d in devices))
    return math.sqrt(sum(t**2 for t in terms.values())), terms


def sar_search(offsets, weights):
    """The six-clock search on many parts at once.

    offsets: input offsets (V), positive when v(inp) - v(inm) > 0 at code 0.
    weights: per part, the input-referred shift of each magnitude bit (MSB first, V),
    positive numbers. The sign is set against the offset, a trial bit is kept while
    the residue keeps the sign of the offset.
    """
    offsets = np.asarray(offsets, dtype=float)
    weights = np.asarray(weights, dtype=float)
    sign = np.where(offsets > 0, -1.0, 1.0)
    magnitude = np.zeros(len(offsets), dtype=int)
    correction = np.zeros(len(offsets))
    for bit in range(5):
        trial = correction + weights[:, bit]
        keep = np.sign(offsets + sign * trial) == np.sign(offsets)
        correction = np.where(keep, trial, correction)
        magnitude = magnitude + keep * (16 >> bit)
    return sign, magnitude, correction


def posttrim_draw(count, seed, mean, sigma, lsb, atom_sigma, half_sigma):
    """Post-trim offsets of count parts drawn with a fixed seed.

    Every magnitude bit is made of 2^(k+1) atoms with their own current errors, and
    the half LSB that joins in mission mode is one atom.
    """
    if count < 1 or sigma < 0 or lsb <= 0:
        raise ModelError("the draw needs a count, a sigma and a positive LSB")
    generator = np.random.default_rng(seed)
    offsets = generator.normal(mean, sigma, count)
    atoms = [2 ** (5 - bit) for bit in range(5)]
    weights = np.array([[lsb * atom / 2 for atom in atoms]]) * (
        1 + generator.normal(0, 1, (count, 5)) * np.array([atom_sigma / math.sqrt(a) for a in atoms]))
    sign, magnitude, correction = sar_search(offsets, weights)
    half = lsb / 2 * (1 + generator.normal(0, half_sigma, count))
    residue = offsets + sign * (correction + half)
    return offsets, residue, sign * magnitude, magnitude == 31


def trim_residue_ideal(offset, lsb):
    """Mission residue of one part with an exact DAC: the search truncates, the half LSB rounds."""
    magnitude = min(math.floor(abs(offset) / lsb), 31)
    return offset - math.copysign((magnitude + 0.5) * lsb, offset)
