import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 2e-12


def grid(stop, start=0.0):
    return np.arange(round((stop - start) / STEP) + 1) * STEP + start


def write_wrdata(path, time, columns):
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, table)


def write_params(path, **values):
    with open(path, "w") as stream:
        for name, value in values.items():
            stream.write(f"{name} = {value:.10g}\n")


# TONE

def test_tone_amplitude_and_phase():
    time = grid(60e-9)
    wave = 0.3 * np.cos(2 * np.pi * 20e6 * time + 0.7) + 0.1 * np.cos(2 * np.pi * 2.42e9 * time)
    line = measure.tone(time, wave, 20e6, 10e-9, 60e-9)
    assert abs(line) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(line) == pytest.approx(0.7, abs=1e-3)
    assert abs(measure.tone(time, wave, 2.42e9, 10e-9, 60e-9)) == pytest.approx(0.1, rel=1e-3)


def test_tone_separates_lo_and_rf():
    time = grid(50e-9)
    wave = 1.0 * np.sin(2 * np.pi * 2.42e9 * time) + 0.01 * np.sin(2 * np.pi * 2.44e9 * time)
    assert abs(measure.tone(time, wave, 2.44e9, 0, 50e-9)) == pytest.approx(0.01, rel=1e-3)


def test_tone_refuses_a_partial_period():
    time = grid(60e-9)
    with pytest.raises(measure.MeasureError, match="periods"):
        measure.tone(time, np.sin(2 * np.pi * 20e6 * time), 20e6, 0, 37e-9)


def test_tone_refuses_a_window_outside_the_run():
    time = grid(40e-9)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.tone(time, np.sin(2 * np.pi * 20e6 * time), 20e6, 0, 50e-9)


def test_tone_refuses_uneven_time_points():
    time = np.sort(np.concatenate([grid(50e-9), [1.0001e-9]]))
    with pytest.raises(measure.MeasureError, match="uniform"):
        measure.tone(time, np.zeros_like(time), 20e6, 0, 50e-9)


# GAIN, POWER AND REFLECTION

def test_gain_is_over_half_the_emf():
    assert measure.conversion_gain_db(0.02, 0.02) == pytest.approx(20 * math.log10(2))
    assert measure.conversion_gain_db(0.1, 0.02) == pytest.approx(20.0)


def test_gain_of_a_silent_source_fails():
    with pytest.raises(measure.MeasureError):
        measure.conversion_gain_db(0.1, 0.0)


def test_dbm_of_a_known_line():
    # 0.2 V peak into 50 ohm is 0.4 mW
    assert measure.dbm(0.2) == pytest.approx(10 * math.log10(0.4))
    assert measure.dbm(0.02) == pytest.approx(-30 + 10 * math.log10(4))


@pytest.mark.parametrize("load, expected_db", [(50.0, -300.0), (25.0, 20 * math.log10(1 / 3)), (100.0, 20 * math.log10(1 / 3)),
                                               (1e12, 0.0)])
def test_reflection_of_known_loads(load, expected_db):
    emf = 0.02 * np.exp(0.4j)
    port = emf * load / (load + 50.0)
    assert measure.reflection_db(port, emf) == pytest.approx(expected_db, abs=1e-6)


def test_reflection_of_a_reactive_load():
    emf = 0.02
    load = 10 + 30j
    gamma = (load - 50) / (load + 50)
    assert measure.reflection_db(emf * load / (load + 50), emf) == pytest.approx(20 * math.log10(abs(gamma)))


# COMPRESSION

def test_compression_interpolates_between_steps():
    assert measure.compression_point([-30, -20, -15, -10, -5], [10, 10, 9.8, 9.0, 8.0]) == pytest.approx(-10)
    assert measure.compression_point([-30, -20, -15, -10, -5], [10, 10, 9.5, 8.5, 7]) == pytest.approx(-15 + 5 * 0.5 / 1.0)


def test_compression_takes_the_first_drop_in_either_order():
    early = measure.compression_point([-30, -20, -10, 0], [10, 8.5, 9.5, 7])
    late = measure.compression_point([-30, -20, -10, 0], [10, 9.5, 8.5, 7])
    assert early == pytest.approx(-30 + 10 / 1.5)
    assert late == pytest.approx(-20 + 10 * 0.5)
    assert early < late


def test_compression_above_the_last_step_is_none():
    assert measure.compression_point([-30, -20, -10], [10, 10.1, 9.5]) is None


def test_compression_needs_rising_steps():
    with pytest.raises(measure.MeasureError):
        measure.compression_point([-10, -20, -30], [10, 9, 8])
    with pytest.raises(measure.MeasureError):
        measure.compression_point([-10], [10])


# SETTLING

def test_settle_of_an_exponential():
    time = np.linspace(0, 1e-6, 100001)
    wave = 0.45 * (1 - np.exp(-time / 50e-9))
    assert measure.settle_time(time, wave, 0.45, 0.02) == pytest.approx(50e-9 * math.log(50), rel=1e-3)


def test_settle_from_above_and_below_alike():
    time = np.linspace(0, 1e-6, 100001)
    rising = 0.45 * (1 - np.exp(-time / 50e-9))
    falling = 0.45 * (1 + np.exp(-time / 100e-9))
    assert measure.settle_time(time, falling, 0.45, 0.02) > measure.settle_time(time, rising, 0.45, 0.02)


def test_settle_of_a_signal_that_never_arrives_is_none():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.settle_time(time, np.zeros_like(time) + 0.3, 0.45, 0.02) is None


# FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_wrdata(str(tmp_path / "absent.data"), ["a"])


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "garbled.data"), ["a", "b"])


def test_wrong_column_count_fails(tmp_path):
    path = str(tmp_path / "three.data")
    write_wrdata(path, grid(1e-9), [np.zeros(501)])
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(path, ["a", "b"])


def test_unparsed_params_fail():
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.read_params(os.path.join(CASES, "unparsed.params"))


def test_absent_param_fails(tmp_path):
    write_params(str(tmp_path / "chain.params"), frf=2.44e9, flo=2.42e9, win_start=300e-9)
    with pytest.raises(measure.MeasureError, match="win_stop"):
        measure.chain(str(tmp_path))


# BENCHES END TO END

def chain_case(folder, gain_db, emf=0.02):
    time = grid(350e-9, 250e-9)
    source = emf * np.sin(2 * np.pi * 2.44e9 * time)
    output = emf / 2 * 10 ** (gain_db / 20) * np.cos(2 * np.pi * 20e6 * time + 1.0)
    common = 0.45 + 0.1 * np.sin(2 * np.pi * 2.42e9 * time)
    write_wrdata(os.path.join(folder, "chain.data"), time, [source, common + output / 2, common - output / 2])
    write_params(os.path.join(folder, "chain.params"), frf=2.44e9, flo=2.42e9, win_start=300e-9, win_stop=350e-9)


def test_chain_gain(tmp_path):
    chain_case(str(tmp_path), 13.0)
    assert measure.chain(str(tmp_path))["gain_db"] == pytest.approx(13.0, abs=0.01)


def test_chain_gain_swapped_outputs_same_magnitude(tmp_path):
    chain_case(str(tmp_path), 7.0)
    assert measure.chain(str(tmp_path))["gain_db"] == pytest.approx(7.0, abs=0.01)


def test_s11_of_a_25_ohm_port(tmp_path):
    time = grid(350e-9, 290e-9)
    emf = 0.02 * np.sin(2 * np.pi * 2.40e9 * time)
    lo = 0.001 * np.sin(2 * np.pi * 2.42e9 * time)
    write_wrdata(str(tmp_path / "s11.data"), time, [emf, emf * 25 / 75 + lo])
    write_params(str(tmp_path / "s11.params"), frf=2.40e9, win_start=300e-9, win_stop=350e-9)
    assert measure.s11(str(tmp_path))["s11_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)


def test_leak_isolation(tmp_path):
    time = grid(310e-9, 295e-9)
    stop = 300e-9 + 20 / 2.42e9
    # -40 dBm into 50 ohm is 3.162 mV peak
    write_wrdata(str(tmp_path / "leak.data"), time, [math.sqrt(2 * 50 * 1e-7) * np.sin(2 * np.pi * 2.42e9 * time) + 0.001 * np.sin(2 * np.pi * 4.84e9 * time)])
    write_params(str(tmp_path / "leak.params"), flo=2.42e9, win_start=300e-9, win_stop=stop, lo_dbm=0)
    figures = measure.leak(str(tmp_path))
    assert figures["lo_leak_dbm"] == pytest.approx(-40.0, abs=0.01)
    assert figures["lo_rf_isolation_db"] == pytest.approx(40.0, abs=0.01)
    # 1 mV peak into 50 ohm is -50 dBm
    assert figures["lo2_leak_dbm"] == pytest.approx(-50.0, abs=0.01)


def p1db_case(folder, gains, powers=(-30, -10, -9, -8, -7, -6)):
    starts = [300e-9 + index * 55e-9 for index in range(len(powers))]
    time = grid(starts[-1] + 60e-9, 290e-9)
    source, output = np.zeros_like(time), np.zeros_like(time)
    for start, power, gain in zip(starts, powers, gains):
        inside = (time >= start - 5e-9) & (time < start + 50e-9)
        emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
        source[inside] = emf * np.sin(2 * np.pi * 2.44e9 * time[inside])
        output[inside] = emf / 2 * 10 ** (gain / 20) * np.sin(2 * np.pi * 20e6 * time[inside])
    write_wrdata(os.path.join(folder, "p1db.data"), time, [source, 0.45 + output / 2, 0.45 - output / 2])
    write_params(os.path.join(folder, "p1db.params"), frf=2.44e9, flo=2.42e9, win_start=300e-9, win_width=50e-9,
                 win_pitch=55e-9, steps=len(powers))


def test_p1db_compression(tmp_path):
    p1db_case(str(tmp_path), [13, 12.95, 12.8, 12.4, 11.8, 11.0])
    figures = measure.p1db(str(tmp_path))
    assert figures["gain_step0_db"] == pytest.approx(13, abs=0.01)
    assert figures["gain_step4_db"] == pytest.approx(11.8, abs=0.01)
    # 12 dB is crossed between -8 dBm (12.4 dB) and -7 dBm (11.8 dB)
    assert figures["icp1db_dbm"] == pytest.approx(-8 + 0.4 / 0.6, abs=0.02)


def test_p1db_above_the_fine_steps_fails(tmp_path):
    p1db_case(str(tmp_path), [13, 13, 13, 12.9, 12.8, 12.5])
    with pytest.raises(measure.MeasureError, match="above the fine steps"):
        measure.p1db(str(tmp_path))


def test_p1db_below_the_fine_steps_fails(tmp_path):
    p1db_case(str(tmp_path), [13, 11.9, 11.5, 11, 10.5, 10])
    with pytest.raises(measure.MeasureError, match="below the fine steps"):
        measure.p1db(str(tmp_path))


def test_p1db_coarse_steps_fail(tmp_path):
    p1db_case(str(tmp_path), [13, 12.9, 12.5, 11.5, 11, 10.5], powers=(-30, -10, -8, -6, -4, -2))
    with pytest.raises(measure.MeasureError, match="fine steps of 2.00 dB"):
        measure.p1db(str(tmp_path))


def test_fine_compression_needs_rising_steps():
    with pytest.raises(measure.MeasureError, match="rise"):
        measure.fine_compression_point([-30, -9, -10, -8], [13, 13, 12, 11])


def test_fine_compression_without_fine_steps_fails():
    with pytest.raises(measure.MeasureError, match="two or more fine steps"):
        measure.fine_compression_point([-30, -9], [13, 11])


def two_tone_case(folder, im3_dbc, power=-20.0, gain=7.0, tones=(2.45e9, 2.46e9), width=100e-9, missing=None):
    """One window of two tones; the output holds the IF tones, the third-order products at
    im3_dbc (low, high) below their adjacent tones, every second-order line and the LO."""
    time = grid(265e-9, 150e-9)
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
    f_lo = 2.42e9
    f_if1, f_if2 = tones[0] - f_lo, tones[1] - f_lo
    source = emf * (np.sin(2 * np.pi * tones[0] * time) + np.sin(2 * np.pi * tones[1] * time))
    output = gain * emf * (np.sin(2 * np.pi * f_if1 * time + 0.3) + np.sin(2 * np.pi * f_if2 * time - 0.5))
    for freq, dbc in ((2 * f_if1 - f_if2, im3_dbc[0]), (2 * f_if2 - f_if1, im3_dbc[1])):
        output += gain * emf * 10 ** (dbc / 20) * np.cos(2 * np.pi * freq * time + 1.1)
    for freq in (f_if2 - f_if1, 2 * f_if1, 2 * f_if2, f_if1 + f_if2):
        output += 0.01 * gain * emf * np.cos(2 * np.pi * freq * time - 0.7)
    output += 0.05 * np.sin(2 * np.pi * f_lo * time)
    write_wrdata(os.path.join(folder, "two_tone.data"), time, [source, 0.45 + output / 2, 0.45 - output / 2])
    params = dict(frf1=tones[0], frf2=tones[1], flo=f_lo, win_start=160e-9, win_stop=160e-9 + width, rf_dbm=power)
    params.pop(missing, None)
    write_params(os.path.join(folder, "two_tone.params"), **params)


def test_two_tone_iip3_of_pure_third_order_products(tmp_path):
    # the second-order lines of the case lie 40 dB under the tones, more than the products
    two_tone_case(str(tmp_path), im3_dbc=(-50.0, -56.0))
    figures = measure.two_tone(str(tmp_path))
    assert figures["im3_low_dbc"] == pytest.approx(-50.0, abs=0.01)
    assert figures["im3_high_dbc"] == pytest.approx(-56.0, abs=0.01)
    assert figures["iip3_low_dbm"] == pytest.approx(-20 + 25.0, abs=0.01)
    assert figures["iip3_high_dbm"] == pytest.approx(-20 + 28.0, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(5.0, abs=0.01)


def test_two_tone_takes_the_worse_side_in_either_order(tmp_path):
    two_tone_case(str(tmp_path), im3_dbc=(-56.0, -50.0), power=-26.0)
    figures = measure.two_tone(str(tmp_path))
    assert figures["iip3_low_dbm"] == pytest.approx(-26 + 28.0, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(-26 + 25.0, abs=0.01)


def test_two_tone_refuses_a_second_order_line_on_a_product(tmp_path):
    # IF tones at 20 and 30 MHz: 30 - 20 MHz falls on the product at 10 MHz
    two_tone_case(str(tmp_path), im3_dbc=(-50.0, -50.0), tones=(2.44e9, 2.45e9))
    with pytest.raises(measure.MeasureError, match="second-order"):
        measure.two_tone(str(tmp_path))


def test_two_tone_refuses_a_window_of_partial_periods(tmp_path):
    two_tone_case(str(tmp_path), im3_dbc=(-50.0, -50.0), width=95e-9)
    with pytest.raises(measure.MeasureError, match="periods"):
        measure.two_tone(str(tmp_path))


def test_two_tone_missing_param_fails(tmp_path):
    two_tone_case(str(tmp_path), im3_dbc=(-50.0, -50.0), missing="win_stop")
    with pytest.raises(measure.MeasureError, match="win_stop"):
        measure.two_tone(str(tmp_path))


def test_two_tone_garbled_data_fails(tmp_path):
    two_tone_case(str(tmp_path), im3_dbc=(-50.0, -50.0))
    with open(tmp_path / "two_tone.data", "a") as stream:
        stream.write("1e-7 nonsense\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.two_tone(str(tmp_path))


def startup_case(folder, stop):
    time = np.linspace(0, stop, int(round(stop / 0.1e-9)) + 1)
    ramp = np.clip(time / 50e-9, 0, 1)
    slow = 0.25 * (1 - np.exp(-time / 40e-9))
    columns = [0.25 * ramp, 0.45 * ramp, 0.45 * ramp, slow, 0.6 * ramp, 0.6 * ramp]
    write_wrdata(os.path.join(folder, "startup.data"), time, columns)
    write_params(os.path.join(folder, "startup.params"), tolerance=0.02, hold=200e-9)


def test_startup_takes_the_slowest_node(tmp_path):
    startup_case(str(tmp_path), 500e-9)
    figures = measure.startup(str(tmp_path))
    assert figures["settle_ns"] == pytest.approx(40 * math.log(50), rel=0.01)
    assert figures["vicm_settle_ns"] == pytest.approx(50 * 0.98, rel=0.01)


def test_startup_run_too_short_to_hold_fails(tmp_path):
    startup_case(str(tmp_path), 300e-9)
    with pytest.raises(measure.MeasureError, match="before its end"):
        measure.startup(str(tmp_path))


def test_main_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure.py", "chain"]) == 1
    assert measure.main(["measure.py", "nobench"]) == 2
