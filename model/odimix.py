from dataclasses import dataclass
from math import comb
from typing import Callable

import numpy as np
from scipy import integrate, optimize

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHM = 50.0


class ModelError(Exception):
    pass


# PERIODIC WAVEFORMS

def harmonics(period_samples, count):
    """Complex Fourier coefficients c[-count..count] of one period of uniform samples."""
    samples = np.asarray(period_samples, dtype=float)
    if samples.ndim != 1 or samples.size <= 2 * count:
        raise ModelError(f"{samples.size} samples can't hold {count} harmonics")
    spectrum = np.fft.fft(samples) / samples.size
    return spectrum[np.arange(-count, count + 1) % samples.size]


def conversion_matrix(coefficients, sidebands):
    """Multiplication by a periodic waveform, as a matrix on sidebands -n..n: T[k, m] = c[k - m]."""
    count = (len(coefficients) - 1) // 2
    index = np.arange(-sidebands, sidebands + 1)
    offset = index[:, None] - index[None, :]
    inside = np.abs(offset) <= count
    return np.where(inside, np.asarray(coefficients)[np.clip(offset + count, 0, 2 * count)], 0)


def at_frequency(function, freq):
    """A network function of a real circuit at a signed frequency: H(-f) = conj(H(f))."""
    value = np.asarray(function(abs(freq)), dtype=complex)
    return value if freq >= 0 else np.conj(value)


# THE MIXER AS A LINEAR PERIODICALLY VARYING NETWORK

@dataclass
class Mixer:
    """Switch pair between the match and the baseband nodes, pumped by the LO.

    g1, g2 are the switch conductances and c1, c2 their RF-node capacitances over one
    LO period. The match is a Thevenin source at the RF node: source_h is its open-circuit
    voltage over the source EMF and source_z its impedance. baseband_y gives the 2 x 2
    admittance of the nodes MDP and MDN (drain capacitors and TIA), and transimpedance
    the TIA's differential output over (iP - iN)/2 at the IF.
    """
    flo: float
    g1: np.ndarray
    g2: np.ndarray
    c1: np.ndarray
    c2: np.ndarray
    source_h: Callable
    source_z: Callable
    baseband_y: Callable
    transimpedance: Callable
    sidebands: int = 15

    def frequencies(self, base):
        return base + self.flo * np.arange(-self.sidebands, self.sidebands + 1)


def source_admittance(mixer, freq):
    if freq == 0:
        return 0j
    return 1 / at_frequency(mixer.source_z, freq)


def network(mixer, base, open_baseband_at_base=False, without_source=False):
    """Node equations A x = b for x = [V_rf; V_p; V_n] on the sidebands base + k*flo."""
    size = 2 * mixer.sidebands + 1
    count = 2 * mixer.sidebands
    freqs = mixer.frequencies(base)
    omega = 2 * np.pi * freqs

    switch1 = conversion_matrix(harmonics(mixer.g1, count), mixer.sidebands)
    switch2 = conversion_matrix(harmonics(mixer.g2, count), mixer.sidebands)
    capacitance = conversion_matrix(harmonics(mixer.c1 + mixer.c2, count), mixer.sidebands)
    source = np.diag([0 if without_source else source_admittance(mixer, f) for f in freqs])
    baseband = np.array([at_frequency(mixer.baseband_y, f) for f in freqs])
    if open_baseband_at_base:
        baseband[mixer.sidebands] = 0

    # KCL at RF, MDP and MDN: current leaving each node into its branches
    rf, p, n = slice(0, size), slice(size, 2 * size), slice(2 * size, 3 * size)
    a = np.zeros((3 * size, 3 * size), dtype=complex)
    a[rf, rf] = source + switch1 + switch2 + 1j * omega[:, None] * capacitance
    a[rf, p] = -switch1
    a[rf, n] = -switch2
    a[p, rf] = -switch1
    a[p, p] = switch1 + np.diag(baseband[:, 0, 0])
    a[p, n] = np.diag(baseband[:, 0, 1])
    a[n, rf] = -switch2
    a[n, p] = np.diag(baseband[:, 1, 0])
    a[n, n] = switch2 + np.diag(baseband[:, 1, 1])
    return a, switch1, switch2


def if_output_functional(mixer, base, switch1, switch2):
    """Row c with V_if = c x: the TIA's output from the switch currents at the base sideband."""
    size = 2 * mixer.sidebands + 1
    middle = mixer.sidebands
    zt = at_frequency(mixer.transimpedance, base) / 2
    c = np.zeros(3 * size, dtype=complex)
    c[:size] = zt * (switch1[middle] - switch2[middle])
    c[size:2 * size] = -zt * switch1[middle]
    c[2 * size:] = zt * switch2[middle]
    return c


def adjoint(mixer, base):
    """y with V_if = y . b for any injected current vector b (one solve of the transposed system)."""
    a, switch1, switch2 = network(mixer, base)
    return np.linalg.solve(a.T, if_output_functional(mixer, base, switch1, switch2))


def rf_node_response(mixer, fif):
    """Sideband voltages [V_rf; V_p; V_n] and the IF output for a unit source EMF at flo + fif."""
    a, switch1, switch2 = network(mixer, fif)
    size = 2 * mixer.sidebands + 1
    rf_index = mixer.sidebands + 1
    freq = mixer.frequencies(fif)[rf_index]
    b = np.zeros(3 * size, dtype=complex)
    b[rf_index] = source_admittance(mixer, freq) * at_frequency(mixer.source_h, freq)
    x = np.linalg.solve(a, b)
    return x, if_output_functional(mixer, fif, switch1, switch2) @ x


# CONVERSION GAIN

def conversion_gain_db(mixer, fif):
    """IF output over the available source voltage, half the EMF, for an RF tone at flo + fif."""
    _, output = rf_node_response(mixer, fif)
    return 20 * np.log10(abs(output) / 0.5)


def baseband_source_impedance(mixer, fif):
    """Differential impedance that the TIA's inputs see into the switches at the IF."""
    a, _, _ = network(mixer, fif, open_baseband_at_base=True)
    size = 2 * mixer.sidebands + 1
    b = np.zeros(3 * size, dtype=complex)
    b[size + mixer.sidebands] = 1
    b[2 * size + mixer.sidebands] = -1
    x = np.linalg.solve(a, b)
    return x[size + mixer.sidebands] - x[2 * size + mixer.sidebands]


# RF PORT

def rf_input_impedance(mixer, frf):
    """Impedance of the pumped mixer at the RF node, at frf, with the match taken away."""
    a, _, _ = network(mixer, frf - mixer.flo, without_source=True)
    size = 2 * mixer.sidebands + 1
    b = np.zeros(3 * size, dtype=complex)
    b[mixer.sidebands + 1] = 1
    return np.linalg.solve(a, b)[mixer.sidebands + 1]


def reflection(z_open, source_h, source_z, load):
    """Reflection at the 50 ohm port of a reciprocal match with a load at its RF node.

    z_open is the port's impedance with the RF node open; with source_h and source_z,
    the Thevenin view from the RF node, it gives the match's z-parameters.
    """
    z21 = source_h * (z_open + SOURCE_OHM)
    z22 = source_z + z21 ** 2 / (z_open + SOURCE_OHM)
    z_in = z_open - z21 ** 2 / (z22 + load)
    return (z_in - SOURCE_OHM) / (z_in + SOURCE_OHM)


# NOISE (SINGLE SIDEBAND, AN ESTIMATE)

@dataclass
class NoiseShares:
    source_signal: float
    source_other: float
    match: float
    switches: float
    tia: float

    def noise_figure_db(self):
        total = self.source_signal + self.source_other + self.match + self.switches + self.tia
        return 10 * np.log10(total / self.source_signal)


def switch_noise(mixer, y, fif, kelvin):
    """Output PSD of the switches' channel noise.

    One switch is on at a time and stands in series with the match, so its channel
    noise adds 4kT Ron to the Thevenin noise at every sideband. Ron is the pair's mean
    conductance inverted; the instants when both switches conduct are left out.
    """
    on_resistance = 1 / (np.mean(mixer.g1) + np.mean(mixer.g2))
    through = sum(abs(y[k] * source_admittance(mixer, f)) ** 2
                  for k, f in enumerate(mixer.frequencies(fif)))
    return 4 * BOLTZMANN * kelvin * on_resistance * through


def noise_shares(mixer, fif, tia_output_psd, kelvin):
    """Output noise at the IF by source, in V^2/Hz.

    The match and source are a passive network, so the open-circuit noise at the RF node
    is 4kT Re(Z) at each sideband; of that, the 50 ohm source at 290 K gives 4kT0 R |H|^2.
    tia_output_psd is the TIA's own output noise from .noise with the switches' IF
    impedance at its inputs.
    """
    y = adjoint(mixer, fif)
    size = 2 * mixer.sidebands + 1
    signal_index = mixer.sidebands + 1
    source_signal = source_other = match = 0.0
    for k, freq in enumerate(mixer.frequencies(fif)):
        through = abs(y[k] * source_admittance(mixer, freq)) ** 2
        h = abs(at_frequency(mixer.source_h, freq)) ** 2
        source = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM * h * through
        loss = 4 * BOLTZMANN * kelvin * max(at_frequency(mixer.source_z, freq).real - SOURCE_OHM * h, 0) * through
        if k == signal_index:
            source_signal += source
        else:
            source_other += source
        match += loss
    switches = switch_noise(mixer, y, fif, kelvin)
    return NoiseShares(source_signal, source_other, match, switches, tia_output_psd)


# LARGE SIGNAL: FITS OF THE SWITCH AND THE TIA

def fit_switch(gate, rf_offset, current, degree=5):
    """Channel current from MDP to RF as a polynomial in v_rf - VICM at each gate voltage.

    current[i, j] is at gate[i] and rf_offset[j]; returns coefficients a[i, n] of x**n.
    """
    gate, rf_offset, current = (np.asarray(v, dtype=float) for v in (gate, rf_offset, current))
    if current.shape != (gate.size, rf_offset.size):
        raise ModelError("switch table shape differs from its sweeps")
    basis = np.vander(rf_offset, degree + 1, increasing=True)
    coefficients, *_ = np.linalg.lstsq(basis, current.T, rcond=None)
    return coefficients.T


def switch_current(gate_fit, gate_grid, gate, rf_offset):
    """Quasi-static channel current of one switch, from its fit, for waveforms of gate and RF node."""
    total = np.zeros_like(rf_offset, dtype=float)
    for n in range(gate_fit.shape[1]):
        total += np.interp(gate, gate_grid, gate_fit[:, n]) * rf_offset ** n
    return total


def conductance(gate_fit, gate_grid, gate):
    """Small-signal channel conductance at VDS = 0: the slope -dI/dv_rf."""
    return -np.interp(gate, gate_grid, gate_fit[:, 1])


def describing_basis(amplitude, degree):
    """Fundamental of x**n over A for x = A cos(wt), for each odd n from 3 up to degree."""
    a = np.asarray(amplitude, dtype=float)[:, None]
    n = np.arange(3, degree + 1, 2)[None, :]
    share = np.array([comb(int(k), int(k) // 2) for k in n[0]]) / 2.0 ** (n - 1)
    return share * a ** (n - 1)


def fit_tia(amplitude, gain, degree=7):
    """Odd terms y = x + b3 x^3 + ... of the TIA's output over its linear output, from tones at the IF.

    The terms come from tones at the IF rather than from the DC transfer, because the loop
    gain that linearises the TIA is far lower at the IF than at DC. There the loop also
    turns the distortion out of phase with the signal. amplitude is each tone's linear
    output peak and gain its fundamental over its linear output, a complex ratio, so the
    terms are complex too. Each tone is weighed by 1/A^2, so the small tones, which set
    the intercept, count as much as the large ones, which set the compression.
    """
    a = np.asarray(amplitude, dtype=float)
    g = np.asarray(gain, dtype=complex)
    if a.ndim != 1 or a.shape != g.shape:
        raise ModelError("TIA tones: amplitudes and gains differ in shape")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(g)) and np.all(a > 0) and np.all(np.abs(g) > 0)):
        raise ModelError("TIA tones: an amplitude is not positive or a gain is zero or not finite")
    terms = (degree - 1) // 2
    if a.size < terms:
        raise ModelError(f"{a.size} TIA tones can't fix {terms} odd terms")
    basis = describing_basis(a, degree) / a[:, None] ** 2
    higher, *_ = np.linalg.lstsq(basis, (g - 1) / a ** 2, rcond=None)
    return np.concatenate([[1.0], higher])


def tabled(freqs, values):
    """A network function from a table on rising frequencies, linear between entries.

    Below the table it holds its first entry, and above the table it is zero.
    """
    freqs = np.asarray(freqs, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != values.shape or freqs.size < 2 or np.any(np.diff(freqs) <= 0):
        raise ModelError("a network table must hold two or more rising frequencies, one value each")
    if not np.all(np.isfinite(values)):
        raise ModelError("a network table holds a value that is not finite")

    def function(freq):
        f = np.abs(np.asarray(freq, dtype=float))
        inside = np.interp(f, freqs, values.real) + 1j * np.interp(f, freqs, values.imag)
        return np.where(f <= freqs[-1], inside, 0)
    return function


def through(waveform, response, step):
    """One period of a real waveform through a network function given at f >= 0."""
    spectrum = np.fft.rfft(waveform)
    freqs = np.fft.rfftfreq(len(waveform), step)
    return np.fft.irfft(spectrum * response(freqs), len(waveform))


@dataclass
class Tia:
    """The IF amplifier at large signal: its linear output, then the odd terms of each nonlinear path.

    transfer is the linear output over its value at the reference frequency. A path is a
    device group whose current is an odd function of its own control voltage, such as the
    input pair driven across its inputs. control gives that voltage per volt of linear
    output and response the output per unit of the group's current, both over their values
    at the reference. terms[p, i] is path p's term of order 2i + 3 in the linear output at
    the reference, complex because the loop turns each group's distortion there.
    """
    reference: float
    transfer: Callable
    controls: list
    responses: list
    terms: np.ndarray

    def describing_terms(self, freq):
        """Odd terms b3, b5, ... of the fundamental over the linear output for one tone at freq."""
        orders = 2 * np.arange(self.terms.shape[1]) + 3
        total = np.zeros(orders.size, dtype=complex)
        for control, response, terms in zip(self.controls, self.responses, self.terms):
            c = complex(control(freq))
            total += terms * abs(c) ** (orders - 1) * c * complex(response(freq))
        return total


def linear_tia(reference=20e6):
    """A TIA without distortion and with a flat transfer."""
    flat = tabled([0.0, 1e12], [1.0, 1.0])
    return Tia(reference, flat, [flat], [flat], np.zeros((1, 1), dtype=complex))


def memoryless_tia(terms, reference=20e6):
    """A TIA whose odd terms act on its linear output alone, the same at every frequency."""
    flat = tabled([0.0, 1e12], [1.0, 1.0])
    return Tia(reference, flat, [flat], [flat], np.atleast_2d(np.asarray(terms, dtype=complex)))


def split_tia(reference, transfer, controls, responses, freqs, fits):
    """Odd terms of each path from the describing terms fitted at as many frequencies as paths.

    fits[k] is fit_tia's result at freqs[k]. For one tone at f, path p's term of order n
    adds t |C(f)|^(n-1) C(f) R(f) to the fitted term of that order, which at each order
    gives a square system in the paths' terms.
    """
    fits = np.asarray(fits, dtype=complex)
    if len(freqs) != len(controls) or len(controls) != len(responses) or fits.shape[0] != len(freqs):
        raise ModelError("the TIA needs one fitted frequency for every nonlinear path")
    if not np.allclose(fits[:, 0], 1):
        raise ModelError("each fit must begin with the linear term 1")
    orders = 2 * np.arange(fits.shape[1] - 1) + 3
    terms = np.zeros((len(controls), orders.size), dtype=complex)
    for i, n in enumerate(orders):
        system = np.array([[abs(complex(c(f))) ** (n - 1) * complex(c(f)) * complex(r(f))
                            for c, r in zip(controls, responses)] for f in freqs])
        if np.linalg.cond(system) > 1e6:
            raise ModelError("the TIA's paths can't be told apart at the fitted frequencies")
        terms[:, i] = np.linalg.solve(system, fits[:, 1 + i])
    return Tia(reference, transfer, list(controls), list(responses), terms)


def tia_output(tia, linear_output, step):
    """The TIA's output over one period of its linear output, sampled every step.

    Each path's control voltage is taken through its control function, raised to each odd
    power and taken through its response times its complex term. The two network
    functions carry the terms from the reference to other tones and products, where the
    loop gain differs.
    """
    x = np.asarray(linear_output, dtype=float)
    output = x.copy()
    for control, response, terms in zip(tia.controls, tia.responses, tia.terms):
        u = through(x, control, step)
        for i, term in enumerate(terms):
            if term != 0:
                output += through(u ** (2 * i + 3), lambda f: term * response(f), step)
    return output


@dataclass
class LargeSignal:
    """What the quasi-static estimates need besides the linear mixer."""
    mixer: Mixer
    fif: float
    gate1: np.ndarray
    gate2: np.ndarray
    fit1: np.ndarray
    fit2: np.ndarray
    gate_grid: np.ndarray
    tia: Tia
    samples_per_lo: int = 32


def tone_grid(large, spacing):
    """Time over one common period of the LO, the IF and a tone spacing, and the gate waveforms."""
    periods = large.mixer.flo / spacing
    if abs(periods - round(periods)) > 1e-6:
        raise ModelError("the LO must hold whole periods of the tone spacing")
    periods = int(round(periods))
    points = periods * large.samples_per_lo
    time = np.arange(points) / (large.samples_per_lo * large.mixer.flo)
    gate1 = np.tile(large.gate1, periods)
    gate2 = np.tile(large.gate2, periods)
    return time, gate1, gate2


def resample_period(waveform, points):
    """One LO period of a waveform, linearly resampled to a number of points."""
    source = np.linspace(0, 1, len(waveform), endpoint=False)
    target = np.linspace(0, 1, points, endpoint=False)
    return np.interp(target, source, waveform, period=1)


def rf_waveform(large, time, tones):
    """RF node voltage about VICM for RF tones given as (offset from flo + fif, EMF peak)."""
    x, _ = rf_node_response(large.mixer, large.fif)
    size = 2 * large.mixer.sidebands + 1
    freqs = large.mixer.frequencies(large.fif)
    wave = np.zeros_like(time)
    for shift, emf in tones:
        for k in range(size):
            wave += np.real(emf * x[k] * np.exp(2j * np.pi * (freqs[k] + shift) * time))
    return wave


def commutated_current(large, time, gate1, gate2, tones):
    """Spectrum (peak phasors) of (i1 - i2)/2 from the switch fits, with the drains at VICM."""
    rf = rf_waveform(large, time, tones)
    current = 0.5 * (switch_current(large.fit1, large.gate_grid, gate1, rf)
                     - switch_current(large.fit2, large.gate_grid, gate2, rf))
    return np.fft.rfft(current) / time.size * 2


def if_tones(large, time, gate1, gate2, tones, read):
    """IF output phasors at the frequencies in read, for RF tones through the quasi-static fits.

    The fits hold the drains at VICM, where the linear model has the drain capacitors and
    the TIA's input, so the commutated current is scaled to meet the linear model's IF
    output at a small signal. The fits then set only the shape of the compression. Away
    from large.fif the linear output follows the TIA's own transfer.
    """
    if abs(large.tia.reference - large.fif) > 1e-6 * large.fif:
        raise ModelError("the TIA's terms must be taken at the model's IF")
    step = time[1] - time[0]
    index = int(round(large.fif * time.size * step))
    tiny = emf_peak(-80.0)
    _, linear_output = rf_node_response(large.mixer, large.fif)
    zt = at_frequency(large.mixer.transimpedance, large.fif)
    scale = linear_output * tiny / (zt * commutated_current(large, time, gate1, gate2, [(0.0, tiny)])[index])

    spectrum = scale * commutated_current(large, time, gate1, gate2, tones)
    bins = np.fft.rfftfreq(time.size, step)

    # the TIA sees only the baseband: everything below a tenth of the LO
    baseband = np.where(bins < large.mixer.flo / 10, spectrum, 0)
    linear = np.fft.irfft(baseband * zt * large.tia.transfer(bins) * time.size / 2, time.size)
    output = np.fft.rfft(tia_output(large.tia, linear, step)) / time.size * 2
    return [output[int(round(f * time.size * step))] for f in read]


def emf_peak(dbm):
    return np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def gain_over_power(large, powers_dbm):
    """Conversion gain at each RF power, through the switch and TIA fits."""
    time, gate1, gate2 = tone_grid(large, large.fif)
    gains = []
    for power in powers_dbm:
        emf = emf_peak(power)
        output, = if_tones(large, time, gate1, gate2, [(0.0, emf)], [large.fif])
        gains.append(20 * np.log10(abs(output) / (emf / 2)))
    return np.array(gains)


def compression_point_dbm(large, low_dbm=-40.0, high_dbm=10.0, step_db=1.0):
    """RF power at which the gain first falls 1 dB below its small-signal value."""
    small, = gain_over_power(large, [low_dbm])

    def drop(power):
        return gain_over_power(large, [power])[0] - (small - 1)

    powers = np.arange(low_dbm, high_dbm + step_db / 2, step_db)
    for lower, upper in zip(powers[:-1], powers[1:]):
        if drop(upper) <= 0:
            return optimize.brentq(drop, lower, upper, xtol=0.01)
    raise ModelError(f"gain does not fall 1 dB by {high_dbm} dBm")


def two_tone(large, power_dbm, spacing):
    """Fundamental and worse third-order output at one power per tone, in dB of the same scale."""
    time, gate1, gate2 = tone_grid(large, spacing)
    emf = emf_peak(power_dbm)
    f = large.fif
    fundamental, low, high = if_tones(large, time, gate1, gate2, [(0.0, emf), (spacing, emf)],
                                      [f, f - spacing, f + 2 * spacing])
    third = max(abs(low), abs(high))
    return 20 * np.log10(abs(fundamental)), 20 * np.log10(third)


def iip3_dbm(large, power_dbm=-30.0, spacing=1e6):
    """Input IP3 by extrapolation from one two-tone level in the third-order regime."""
    fundamental, third = two_tone(large, power_dbm, spacing)
    return power_dbm + (fundamental - third) / 2


def iip3_tones_dbm(large, if_low, if_high, power_dbm=-30.0):
    """Input IP3 of two tones at if_low and if_high, the worse of the two products.

    The products lie at 2 if_low - if_high and 2 if_high - if_low. Each one's IP3 is the
    tone power plus half the ratio, in dB, of its adjacent fundamental over it. Every tone
    takes the switch network's response at large.fif and the TIA's at its own frequency.
    """
    spacing = if_high - if_low
    if spacing <= 0 or 2 * if_low <= if_high:
        raise ModelError("the tones must rise and lie closer than the lower one's frequency")
    for freq in (if_low, large.fif):
        if abs(freq / spacing - round(freq / spacing)) > 1e-6:
            raise ModelError(f"{freq:g} Hz is not a whole multiple of the tone spacing")
    time, gate1, gate2 = tone_grid(large, spacing)
    emf = emf_peak(power_dbm)
    tones = [(if_low - large.fif, emf), (if_high - large.fif, emf)]
    low, high, product_low, product_high = if_tones(
        large, time, gate1, gate2, tones, [if_low, if_high, 2 * if_low - if_high, 2 * if_high - if_low])
    iip3_low = power_dbm + 20 * np.log10(abs(low) / abs(product_low)) / 2
    iip3_high = power_dbm + 20 * np.log10(abs(high) / abs(product_high)) / 2
    return min(iip3_low, iip3_high)


# LO LEAKAGE

def gate_charge(gate_grid, capacitance):
    """Gate-to-RF charge over gate voltage, from the small-signal capacitance."""
    return integrate.cumulative_trapezoid(capacitance, gate_grid, initial=0)


def lo_leakage_dbm(mixer, gate1, gate2, charge1, charge2, gate_grid, source_over_rf):
    """LO power that reaches the 50 ohm source through the switches' gate charge.

    Each switch moves charge Q(vg) onto the RF node; with the two gates in antiphase the
    fundamentals cancel except for skew, swing and capacitance imbalance. The currents
    at every LO harmonic are injected into the periodically varying network, and the RF
    node's LO fundamental reaches the source through the match (source_over_rf).
    """
    count = 2 * mixer.sidebands
    charge = np.interp(gate1, gate_grid, charge1) + np.interp(gate2, gate_grid, charge2)
    coefficients = harmonics(charge, count)[mixer.sidebands:3 * mixer.sidebands + 1]
    k = np.arange(-mixer.sidebands, mixer.sidebands + 1)
    injected = 1j * 2 * np.pi * k * mixer.flo * coefficients

    a, _, _ = network(mixer, 0.0)
    size = 2 * mixer.sidebands + 1
    b = np.zeros(3 * size, dtype=complex)
    b[:size] = injected
    x = np.linalg.solve(a, b)
    rf_fundamental = 2 * abs(x[mixer.sidebands + 1])
    at_source = rf_fundamental * abs(source_over_rf(mixer.flo))
    return 10 * np.log10(at_source ** 2 / (2 * SOURCE_OHM) / 1e-3)
