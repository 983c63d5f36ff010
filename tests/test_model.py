import importlib.util
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import odimix  # noqa: E402

BENCH_PATH = os.path.join(os.path.dirname(__file__), "..", "benches", "model.py")
bench_spec = importlib.util.spec_from_file_location("model_bench", BENCH_PATH)
bench = importlib.util.module_from_spec(bench_spec)
bench_spec.loader.exec_module(bench)

FLO = 2.42e9
FIF = 20e6
POINTS = 256


def square(on, off=1e-9, shift=0.0):
    phase = (np.arange(POINTS) / POINTS + 0.25 - shift) % 1
    return np.where(phase < 0.5, on, off)


def ideal_mixer(on=10.0, source_ohm=50.0, turns=1.0, baseband_ohm=50.0, transimpedance=400.0,
                sidebands=15):
    """Switches that are squares of conductance, an ideal transformer match, resistive baseband."""
    return odimix.Mixer(
        flo=FLO,
        g1=square(on), g2=square(on, shift=0.5),
        c1=np.zeros(POINTS), c2=np.zeros(POINTS),
        source_h=lambda f: turns,
        source_z=lambda f: turns ** 2 * source_ohm,
        baseband_y=lambda f: np.eye(2) / baseband_ohm,
        transimpedance=lambda f: transimpedance,
        sidebands=sidebands,
    )


def expected_output(on, source_ohm, turns, baseband_ohm, transimpedance):
    """Commutated RF current (2/pi of its peak at the IF, in iP - iN) through the TIA."""
    current = turns / (turns ** 2 * source_ohm + 1 / on + baseband_ohm)
    return transimpedance / 2 * (4 / np.pi) / 2 * current


# FOURIER AND CONVERSION MATRICES

def test_harmonics_of_a_cosine():
    t = np.arange(64) / 64
    c = odimix.harmonics(3 + 2 * np.cos(2 * np.pi * t), 3)
    assert c[3] == pytest.approx(3)
    assert c[2] == pytest.approx(1) and c[4] == pytest.approx(1)
    assert abs(c[0]) < 1e-12 and abs(c[1]) < 1e-12


def test_conversion_matrix_shifts_a_cosine():
    c = np.array([0, 0.5, 0, 0.5, 0])
    t = odimix.conversion_matrix(c, 2)
    assert t[2, 1] == 0.5 and t[2, 3] == 0.5 and t[2, 2] == 0


def test_too_few_samples_for_the_harmonics():
    with pytest.raises(odimix.ModelError):
        odimix.harmonics(np.ones(10), 5)


# CONVERSION GAIN

@pytest.mark.parametrize("on", [10.0, 0.1])
def test_ideal_switch_into_resistive_baseband(on):
    mixer = ideal_mixer(on=on)
    _, output = odimix.rf_node_response(mixer, FIF)
    assert abs(output) == pytest.approx(expected_output(on, 50, 1, 50, 400), rel=0.03)


def test_lossless_match_to_a_higher_resistance():
    mixer = ideal_mixer(turns=2.0, baseband_ohm=200.0)
    _, output = odimix.rf_node_response(mixer, FIF)
    assert abs(output) == pytest.approx(expected_output(10.0, 50, 2, 200, 400), rel=0.03)


def test_gain_rises_6_db_with_twice_the_transimpedance():
    low = odimix.conversion_gain_db(ideal_mixer(transimpedance=400), FIF)
    high = odimix.conversion_gain_db(ideal_mixer(transimpedance=800), FIF)
    assert high - low == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_switches_in_phase_convert_nothing():
    mixer = ideal_mixer()
    mixer.g2 = mixer.g1.copy()
    _, output = odimix.rf_node_response(mixer, FIF)
    assert abs(output) < 1e-6 * expected_output(10.0, 50, 1, 50, 400)


def test_baseband_impedance_through_two_closed_switches():
    # With both switches always on, the IF current runs from MDP to MDN through 2/g.
    mixer = ideal_mixer()
    mixer.g1 = mixer.g2 = np.full(POINTS, 0.1)
    impedance = odimix.baseband_source_impedance(mixer, FIF)
    assert impedance == pytest.approx(20.0, rel=1e-6)


# RF PORT

def test_ideal_mixer_shows_its_baseband_at_the_rf_node():
    # 0.1 ohm switches into 50 ohm sides: the RF node sees 50.1 ohm at every instant.
    impedance = odimix.rf_input_impedance(ideal_mixer(sidebands=31), FLO + FIF)
    assert impedance == pytest.approx(50.1, rel=0.03)


def test_matched_load_reflects_nothing_and_an_open_everything():
    # The match is a 1 Mohm shunt: its z-parameters are all 1 Mohm.
    shunt = 1e6
    z_open, h = shunt, shunt / (shunt + 50)
    z = 1 / (1 / shunt + 1 / 50)
    assert abs(odimix.reflection(z_open, h, z, 50.0)) < 1e-3
    assert abs(odimix.reflection(z_open, h, z, 1e12)) == pytest.approx(1, abs=1e-3)


# NOISE

def test_ideal_singly_balanced_mixer_noise_figure():
    # Noiseless load: the source's noise at every odd harmonic sideband folds in,
    # 2 * sum(1/n^2, n odd) = pi^2/4 over the signal's own, so 3.9 dB. The 0.1 ohm
    # switches add 0.01 dB.
    shares = odimix.noise_shares(ideal_mixer(sidebands=31), FIF, 0.0, odimix.REFERENCE_KELVIN)
    assert shares.match == pytest.approx(0, abs=1e-30)
    assert shares.noise_figure_db() == pytest.approx(10 * np.log10(np.pi ** 2 / 4), abs=0.3)


def test_lossy_match_adds_noise():
    lossless = ideal_mixer()
    lossy = ideal_mixer()
    lossy.source_z = lambda f: 60.0
    lossy.source_h = lambda f: np.sqrt(50 / 60)
    assert (odimix.noise_shares(lossy, FIF, 0.0, 300).noise_figure_db()
            > odimix.noise_shares(lossless, FIF, 0.0, 300).noise_figure_db() + 0.3)


def test_tia_noise_adds_to_the_output():
    mixer = ideal_mixer()
    quiet = odimix.noise_shares(mixer, FIF, 0.0, 300)
    noisy = odimix.noise_shares(mixer, FIF, quiet.source_signal, 300)
    assert (10 ** (noisy.noise_figure_db() / 10) - 10 ** (quiet.noise_figure_db() / 10)
            == pytest.approx(1.0, rel=1e-6))


# LARGE SIGNAL

def linear_switch_fit(on):
    """Fits of a switch whose current is -g(vg) x, with g from a square gate waveform."""
    gates = np.array([0.0, 1.0])
    fit = np.zeros((2, 6))
    fit[:, 1] = [-1e-9, -on]
    return gates, fit


def large_signal(tia):
    gates, fit = linear_switch_fit(10.0)
    gate1 = square(1.0, off=0.0)[::8]
    gate2 = square(1.0, off=0.0, shift=0.5)[::8]
    return odimix.LargeSignal(mixer=ideal_mixer(), fif=FIF, gate1=gate1, gate2=gate2,
                              fit1=fit, fit2=fit, gate_grid=gates, tia=tia)


def test_linear_chain_never_compresses():
    large = large_signal(odimix.linear_tia())
    gains = odimix.gain_over_power(large, [-40, 0])
    assert gains[1] == pytest.approx(gains[0], abs=1e-6)
    with pytest.raises(odimix.ModelError):
        odimix.compression_point_dbm(large)


def test_iip3_of_a_cubic_tia():
    # y = x - c x^3 in the linear output x: output IP3 at an amplitude sqrt(4/(3c)).
    c = 0.5
    large = large_signal(odimix.memoryless_tia([-c, 0.0, 0.0]))
    output = abs(odimix.rf_node_response(large.mixer, FIF)[1]) * odimix.emf_peak(-30)
    expected = -30 + 20 * np.log10(np.sqrt(4 / (3 * c)) / output)
    assert odimix.iip3_dbm(large, -30) == pytest.approx(expected, abs=0.2)


def test_iip3_of_a_cubic_tia_at_given_tones():
    # the same intercept from tones at 30 and 40 MHz, products at 20 and 50 MHz
    c = 0.5
    large = large_signal(odimix.memoryless_tia([-c, 0.0, 0.0]))
    output = abs(odimix.rf_node_response(large.mixer, FIF)[1]) * odimix.emf_peak(-30)
    expected = -30 + 20 * np.log10(np.sqrt(4 / (3 * c)) / output)
    assert odimix.iip3_tones_dbm(large, 30e6, 40e6, -30) == pytest.approx(expected, abs=0.2)


def test_iip3_tones_off_the_spacing_fail():
    large = large_signal(odimix.memoryless_tia([-0.5, 0.0, 0.0]))
    with pytest.raises(odimix.ModelError, match="whole multiple"):
        odimix.iip3_tones_dbm(large, 33e6, 44e6)
    with pytest.raises(odimix.ModelError, match="rise"):
        odimix.iip3_tones_dbm(large, 40e6, 30e6)


def test_cubic_tia_compresses_where_a_cubic_does():
    # y = x - c x^3 loses 1 dB at x = sqrt(0.145/c) for a sine
    c = 0.5
    large = large_signal(odimix.memoryless_tia([-c, 0.0, 0.0]))
    output = abs(odimix.rf_node_response(large.mixer, FIF)[1]) * odimix.emf_peak(-30)
    expected = -30 + 20 * np.log10(np.sqrt(0.145 / c) / output)
    assert odimix.compression_point_dbm(large) == pytest.approx(expected, abs=0.3)


# TIA AT THE IF

def tone_gains(curve, amplitudes, points=512):
    """Fundamental over the peak of a cosine through a curve, from its sampled period."""
    phase = 2 * np.pi * np.arange(points) / points
    return np.array([2 * np.mean(curve(a * np.cos(phase)) * np.cos(phase)) / a for a in amplitudes])


@pytest.mark.parametrize("terms", [[-0.2, 0.0, 0.0], [-0.05, 0.004, -0.0002]])
def test_a_known_odd_curve_comes_back_from_its_tones(terms):
    def curve(x):
        return x + terms[0] * x ** 3 + terms[1] * x ** 5 + terms[2] * x ** 7

    amplitudes = np.array([0.3, 0.6, 0.9, 1.2])
    fit = odimix.fit_tia(amplitudes, tone_gains(curve, amplitudes))
    assert fit == pytest.approx([1.0, *terms], abs=1e-9)


def tone_phasors(fit, amplitudes, points=512):
    """Fundamental over the peak of a cosine through the model's TIA, as a complex gain."""
    phase = 2 * np.pi * np.arange(points) / points
    tia = odimix.memoryless_tia(fit[1:])
    step = 1 / (points * FIF)
    return np.array([2 * np.mean(odimix.tia_output(tia, a * np.cos(phase), step) * np.exp(-1j * phase)) / a
                     for a in amplitudes])


def test_quadrature_terms_come_back_from_their_tones():
    fit = np.array([1.0, 0.01 - 0.06j, -0.18 - 0.02j, -0.03 + 0.04j])
    amplitudes = np.array([0.3, 0.6, 0.9, 1.2])
    assert odimix.fit_tia(amplitudes, tone_phasors(fit, amplitudes)) == pytest.approx(fit, abs=1e-9)


def test_iip3_of_a_quadrature_cubic_tia():
    # a cubic term turned by 90 degrees gives the products of a real one of the same size
    real = large_signal(odimix.memoryless_tia([-0.5, 0.0, 0.0]))
    turned = large_signal(odimix.memoryless_tia([-0.5j, 0.0, 0.0]))
    assert odimix.iip3_tones_dbm(turned, 30e6, 40e6, -30) == pytest.approx(
        odimix.iip3_tones_dbm(real, 30e6, 40e6, -30), abs=0.05)


def test_the_fitted_curve_gives_the_tones_back():
    amplitudes = np.array([0.3, 0.6, 0.9, 1.2])
    gains = tone_gains(np.tanh, amplitudes)
    tia = odimix.memoryless_tia(odimix.fit_tia(amplitudes, gains)[1:])
    step = 1 / (512 * FIF)
    assert tone_gains(lambda x: odimix.tia_output(tia, x, step), amplitudes) == pytest.approx(gains, rel=2e-3)


@pytest.mark.parametrize("amplitudes, gains", [
    ([0.3, 0.6, 0.9], [1.0, 0.99, 0.95, 0.9]),
    ([0.3, 0.6], [1.0, 0.99]),
    ([0.3, 0.6, np.nan, 1.2], [1.0, 0.99, 0.95, 0.9]),
    ([0.3, 0.6, 0.9, 1.2], [1.0, 0.99, 0.0, 0.9]),
])
def test_garbled_tia_tones_fail(amplitudes, gains):
    with pytest.raises(odimix.ModelError):
        odimix.fit_tia(np.array(amplitudes), np.array(gains))


# TIA OVER THE IF BAND

def rising_tia(terms, corner=60e6):
    """Two paths: one whose control rises as 1 + jf/corner and whose response falls as its inverse, one flat."""
    rising = lambda f: (1 + 1j * np.asarray(f) / corner) / (1 + 1j * FIF / corner)
    falling = lambda f: 1 / rising(f)
    flat = lambda f: np.ones_like(np.asarray(f, dtype=float))
    return odimix.Tia(FIF, flat, [rising, flat], [falling, flat], np.asarray(terms, dtype=complex))


def test_a_table_interpolates_and_ends():
    table = odimix.tabled([1e6, 2e6, 3e6], [1.0, 3.0 + 2j, 5.0])
    assert table(1.5e6) == pytest.approx(2.0 + 1j)
    assert table(0.0) == pytest.approx(1.0)
    assert table(4e6) == 0
    assert table(np.array([2e6, 2.5e6])) == pytest.approx([3.0 + 2j, 4.0 + 1j])


@pytest.mark.parametrize("freqs, values", [
    ([1e6, 2e6], [1.0, np.nan]),
    ([2e6, 1e6], [1.0, 2.0]),
    ([1e6, 2e6, 3e6], [1.0, 2.0]),
    ([1e6], [1.0]),
])
def test_a_garbled_network_table_fails(freqs, values):
    with pytest.raises(odimix.ModelError):
        odimix.tabled(freqs, values)


def test_the_paths_come_back_from_tones_at_two_frequencies():
    terms = np.array([[-0.03 - 0.03j, 0.002j, 0.0], [0.05 - 0.03j, -0.18, 0.03j]])
    tia = rising_tia(terms)
    freqs = [FIF, 50e6]
    fits = [np.concatenate([[1.0], tia.describing_terms(f)]) for f in freqs]
    split = odimix.split_tia(FIF, tia.transfer, tia.controls, tia.responses, freqs, fits)
    assert split.terms == pytest.approx(terms, abs=1e-12)


def test_paths_at_one_frequency_fail():
    tia = rising_tia(np.zeros((2, 1)))
    with pytest.raises(odimix.ModelError, match="told apart"):
        odimix.split_tia(FIF, tia.transfer, tia.controls, tia.responses, [FIF, FIF], [[1.0, 0.1], [1.0, 0.1]])
    with pytest.raises(odimix.ModelError, match="one fitted frequency"):
        odimix.split_tia(FIF, tia.transfer, tia.controls, tia.responses, [FIF], [[1.0, 0.1]])


def test_a_known_product_comes_out_of_a_path():
    # One cubic path: the product at 2 f1 - f2 is 3/4 t C(f1)^2 C*(f2) R(2 f1 - f2) x1^2 x2*.
    t = -0.1 + 0.05j
    tia = rising_tia([[t], [0.0]])
    points = 2000
    step = 1 / (points * 10e6)
    time = np.arange(points) * step
    x1, x2 = 0.3 * np.exp(0.4j), 0.2 * np.exp(-1.1j)
    linear = np.real(x1 * np.exp(2j * np.pi * 30e6 * time) + x2 * np.exp(2j * np.pi * 40e6 * time))
    spectrum = np.fft.rfft(odimix.tia_output(tia, linear, step)) / points * 2
    control, response = tia.controls[0], tia.responses[0]
    for f1, f2, a1, a2 in ((30e6, 40e6, x1, x2), (40e6, 30e6, x2, x1)):
        product = 2 * f1 - f2
        expected = 0.75 * t * control(f1) ** 2 * np.conj(control(f2)) * response(product) * a1 ** 2 * np.conj(a2)
        assert spectrum[int(round(product / 10e6))] == pytest.approx(expected, rel=1e-9)


def test_a_rising_control_lowers_the_intercept_at_higher_tones():
    # A memoryless cubic whose control doubles from 20 to 40 MHz: the product at 20 MHz
    # from tones at 30 and 40 MHz takes C(30)^2 C(40) = 1.5^2 * 2 more, so the intercept
    # falls by half of that in dB.
    c = 0.5
    proportional = lambda f: np.asarray(f, dtype=float) / FIF
    flat = lambda f: np.ones_like(np.asarray(f, dtype=float))
    tia = odimix.Tia(FIF, flat, [proportional], [flat], np.array([[-c]], dtype=complex))
    memoryless = odimix.iip3_tones_dbm(large_signal(odimix.memoryless_tia([-c])), 30e6, 40e6, -30)
    rising = odimix.iip3_tones_dbm(large_signal(tia), 30e6, 40e6, -30)
    # the product at 50 MHz is the worse: C(40)^2 C(30) = 2^2 * 1.5
    assert memoryless - rising == pytest.approx(10 * np.log10(6.0), abs=0.1)


def test_the_tia_transfer_shapes_the_tones():
    # a transfer 6 dB down at 40 MHz takes the tone at 40 MHz 6 dB down
    flat = lambda f: np.ones_like(np.asarray(f, dtype=float))
    half = odimix.tabled([0.0, FIF, 40e6, 100e6], [1.0, 1.0, 0.5, 0.5])
    plain = large_signal(odimix.linear_tia())
    shaped = large_signal(odimix.Tia(FIF, half, [flat], [flat], np.zeros((1, 1))))
    time, gate1, gate2 = odimix.tone_grid(plain, 10e6)
    tones = [(10e6, odimix.emf_peak(-40)), (20e6, odimix.emf_peak(-40))]
    reads = [30e6, 40e6]
    plain_out = odimix.if_tones(plain, time, gate1, gate2, tones, reads)
    shaped_out = odimix.if_tones(shaped, time, gate1, gate2, tones, reads)
    assert abs(shaped_out[0]) == pytest.approx(abs(plain_out[0]) * (1 - 0.5 * 10 / 20), rel=1e-6)
    assert abs(shaped_out[1]) == pytest.approx(abs(plain_out[1]) * 0.5, rel=1e-6)


def test_terms_at_another_frequency_fail():
    large = large_signal(odimix.memoryless_tia([-0.5], reference=30e6))
    with pytest.raises(odimix.ModelError, match="model's IF"):
        odimix.gain_over_power(large, [-30])


# TIA DECK TABLES

def write_tia_network(directory, tia, transimpedance=500.0):
    """AC tables of the TIA deck for a known TIA: the pair's and Miller's controls and their responses."""
    freqs = np.linspace(*bench.TIA_AC)
    zt = transimpedance * tia.transfer(freqs)
    columns = {
        "tia_ac_input.data": [zt, zt * tia.controls[0](freqs), zt * tia.controls[1](freqs)],
        "tia_ac_miller.data": [tia.responses[0](freqs)],
        "tia_ac_output.data": [tia.responses[1](freqs)],
    }
    for path, values in columns.items():
        table = [freqs]
        for value in values:
            table += [np.real(value), np.imag(value)]
        np.savetxt(os.path.join(directory, path), np.column_stack(table))


def write_tia_tones(directory, tia, transimpedance=500.0):
    """Tone files of the TIA deck: the drive and the output of each tone through a known TIA."""
    for freq, drives in bench.TIA_TONES.items():
        step = 0.1e-9
        points = int(round(1 / (freq * step)))
        time = bench.TIA_SETTLE_S + np.arange(points + 1) * step
        small = transimpedance * complex(tia.transfer(freq))
        for index, drive in enumerate(drives):
            u = drive * np.sin(2 * np.pi * freq * time)
            linear = np.real(-1j * drive * small * np.exp(2j * np.pi * freq * time))
            output = np.append(odimix.tia_output(tia, linear[:-1], step), 0.0)
            output[-1] = output[0]
            table = np.column_stack([time, u, time, output])
            np.savetxt(os.path.join(directory, bench.tia_tone_file(freq, index)), table)


def known_tia():
    freqs = np.linspace(*bench.TIA_AC)
    transfer = odimix.tabled(freqs, 1 / (1 + 1j * freqs / 150e6) * (1 + 1j * FIF / 150e6))
    pair = odimix.tabled(freqs, (1 + 1j * freqs / 40e6) / (1 + 1j * FIF / 40e6))
    miller = odimix.tabled(freqs, np.ones(freqs.size))
    from_miller = odimix.tabled(freqs, (1 + 1j * FIF / 90e6) / (1 + 1j * freqs / 90e6))
    from_output = odimix.tabled(freqs, (1 + 1j * freqs / 150e6) / (1 + 1j * FIF / 150e6))
    terms = np.array([[-0.03 - 0.03j, 0.002j, 0.0], [0.05 - 0.03j, -0.18, 0.03j]])
    return odimix.Tia(FIF, transfer, [pair, miller], [from_miller, from_output], terms)


def test_known_tia_terms_come_back_from_the_deck_tables(tmp_path):
    tia = known_tia()
    write_tia_network(str(tmp_path), tia)
    write_tia_tones(str(tmp_path), tia)
    fitted, tones = bench.tia_model(str(tmp_path))
    assert fitted.terms == pytest.approx(tia.terms, abs=1e-6)
    assert tones[FIF][0] == pytest.approx(500.0 * np.array(bench.TIA_TONES[FIF]), rel=1e-6)


def test_tia_tones_read_back(tmp_path):
    tia = known_tia()
    write_tia_tones(str(tmp_path), tia)
    amplitudes, gains = bench.tia_tones(str(tmp_path), 50e6, 500.0 * complex(tia.transfer(50e6)))
    drives = np.array(bench.TIA_TONES[50e6])
    assert amplitudes == pytest.approx(500.0 * abs(complex(tia.transfer(50e6))) * drives, rel=1e-6)
    expected = 1 + odimix.describing_basis(amplitudes, 7) @ tia.describing_terms(50e6)
    assert gains == pytest.approx(expected, rel=1e-6)


def test_a_missing_tia_tone_fails(tmp_path):
    write_tia_tones(str(tmp_path), known_tia())
    os.remove(os.path.join(str(tmp_path), bench.tia_tone_file(FIF, 2)))
    with pytest.raises(bench.measure.MeasureError):
        bench.tia_tones(str(tmp_path), FIF, 500.0)


def test_a_garbled_tia_tone_fails(tmp_path):
    write_tia_tones(str(tmp_path), known_tia())
    path = os.path.join(str(tmp_path), bench.tia_tone_file(50e6, 1))
    with open(path) as stream:
        text = stream.read()
    with open(path, "w") as stream:
        stream.write(text.replace("e", "x", 40))
    with pytest.raises(bench.measure.MeasureError):
        bench.tia_tones(str(tmp_path), 50e6, 500.0)


@pytest.mark.parametrize("garble", ["missing", "short", "nan", "columns"])
def test_a_garbled_tia_network_table_fails(tmp_path, garble):
    write_tia_network(str(tmp_path), known_tia())
    path = os.path.join(str(tmp_path), "tia_ac_miller.data")
    table = np.loadtxt(path)
    if garble == "missing":
        os.remove(path)
    elif garble == "short":
        np.savetxt(path, table[:-1])
    elif garble == "nan":
        table[7, 1] = np.nan
        np.savetxt(path, table)
    else:
        np.savetxt(path, table[:, :2])
    with pytest.raises(bench.BenchError):
        bench.tia_network(str(tmp_path))


# LO LEAKAGE

def leak(imbalance):
    mixer = ideal_mixer(on=0.1)
    t = np.arange(POINTS) / POINTS
    gate1 = 0.6 + 0.5 * np.cos(2 * np.pi * t)
    gate2 = 0.6 - 0.5 * np.cos(2 * np.pi * t)
    grid = np.linspace(0, 1.2, 25)
    charge = odimix.gate_charge(grid, np.full(grid.size, 100e-15))
    return odimix.lo_leakage_dbm(mixer, gate1, gate2, charge * (1 + imbalance), charge, grid,
                                 lambda f: 1.0)


def test_balanced_switches_leak_nothing():
    assert leak(0.0) < -150


def test_leak_rises_6_db_with_twice_the_imbalance():
    assert leak(0.02) - leak(0.01) == pytest.approx(20 * np.log10(2), abs=0.05)
