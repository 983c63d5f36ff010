import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stab  # noqa: E402

FREQ = np.logspace(3, 10, 281)


def two_pole(gain, pole1, pole2, freq=FREQ):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def two_pole_margin(gain, pole1, pole2):
    crossing = math.sqrt((-(pole1**2 + pole2**2) + math.sqrt((pole1**2 + pole2**2)**2
                          + 4 * pole1**2 * pole2**2 * (gain**2 - 1))) / 2)
    return 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2)), crossing


# PHASE MARGIN

@pytest.mark.parametrize("gain, pole2", [(1000, 1e8), (2000, 1e8), (1000, 3e7), (30, 5e6)])
def test_two_pole_margin(gain, pole2):
    margin, crossing = stab.phase_margin(FREQ, two_pole(gain, 1e4, pole2))
    expected, expected_crossing = two_pole_margin(gain, 1e4, pole2)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_gain_doubled_moves_margin():
    single, _ = stab.phase_margin(FREQ, two_pole(1000, 1e4, 1e8))
    double, _ = stab.phase_margin(FREQ, two_pole(2000, 1e4, 1e8))
    assert single - double > 5


def test_third_pole_gives_negative_margin():
    gain = two_pole(1e4, 1e4, 1e7) / (1 + 1j * FREQ / 2e7)
    margin, _ = stab.phase_margin(FREQ, gain)
    assert margin < 0


def test_worst_of_two_crossings_in_either_order():
    magnitude = np.interp(np.log10(FREQ), [3, 5, 6, 7, 8, 10], [10, 0.5, 0.5, 3, 0.1, 0.01])
    for first, second in ((-100, -150), (-150, -100)):
        phase = np.where(FREQ < 1e4, 0, np.where(FREQ < 3e6, first, second))
        margin, crossing = stab.phase_margin(FREQ, magnitude * np.exp(1j * np.radians(phase)))
        assert margin == pytest.approx(30, abs=1e-6)
        assert (crossing < 3e6) == (first == -150)


def test_sign_error_fails():
    with pytest.raises(stab.MeasureError, match="positive feedback"):
        stab.phase_margin(FREQ, -two_pole(1000, 1e4, 1e8))


def test_missing_crossing_fails():
    with pytest.raises(stab.MeasureError, match="highest frequency"):
        stab.phase_margin(FREQ, two_pole(1e6, 1e8, 1e11))
    with pytest.raises(stab.MeasureError, match="lowest frequency"):
        stab.phase_margin(FREQ, two_pole(0.5, 1e4, 1e8))


@pytest.mark.parametrize("freq, gain", [
    (FREQ[:-1], two_pole(1000, 1e4, 1e8)),
    (FREQ[::-1], two_pole(1000, 1e4, 1e8)),
    (FREQ, np.where(FREQ > 1e6, np.nan, two_pole(1000, 1e4, 1e8))),
    (FREQ[:2], two_pole(1000, 1e4, 1e8)[:2]),
])
def test_garbled_input_fails(freq, gain):
    with pytest.raises(stab.MeasureError):
        stab.phase_margin(freq, gain)


# LOOP GAIN FROM TWO INJECTIONS

def test_loop_gain_from_loaded_break():
    # Driver gain k behind Zd into a gate load Zl: the true loop gain is k*Zl/(Zl + Zd).
    k = two_pole(300, 1e5, 1e9)
    driver = 2e3 * np.ones_like(FREQ)
    load = 1 / (1j * 2 * np.pi * FREQ * 0.2e-12)
    tv = k + driver / load
    ti = (1 + k) * load / driver
    assert np.allclose(stab.loop_gain(tv, ti), k * load / (load + driver))
    assert not np.allclose(tv, k * load / (load + driver))


def test_loop_gain_rejects_mismatched_runs():
    with pytest.raises(stab.MeasureError):
        stab.loop_gain(np.ones(5), np.ones(4))
    with pytest.raises(stab.MeasureError):
        stab.loop_gain([1, np.inf], [1, 1])


# NETLIST AND FILES

CELL = """.subckt amp INP INN OUT VDD VSS
xm1 D1 INP T VDD sg13_lv_pmos w=1u l=1u ng=1 ad=1p as=1p pd=1u ps=1u
xm2 OUT INN T VDD sg13_lv_pmos w=1u l=1u ng=1 ad=1p as=1p pd=1u ps=1u
xm3 OUT CMO VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=1p as=1p pd=1u ps=1u
xr1 INP CMO VSS rppd w=1u l=1u b=0
.ends amp
"""


def test_break_gates_moves_only_mos_gates():
    text, moved = stab.break_gates(stab.subcircuit(CELL, "amp"), {"INP": "GINP", "CMO": "GCMO"},
                                   "amp_break")
    lines = text.splitlines()
    assert lines[0] == ".subckt amp_break INP INN OUT VDD VSS GINP CMO GCMO"
    assert lines[1].split()[2] == "GINP"
    assert lines[3].split()[2] == "GCMO"
    assert lines[4].split()[1:3] == ["INP", "CMO"]
    assert lines[-1] == ".ends amp_break"
    assert moved == {"INP": 1, "CMO": 1}


def test_break_gates_fails_without_gate():
    with pytest.raises(stab.MeasureError):
        stab.break_gates(stab.subcircuit(CELL, "amp"), {"SG": "GSG"}, "amp_break")
    with pytest.raises(stab.MeasureError):
        stab.subcircuit(CELL, "tia")


def test_read_complex(tmp_path):
    path = tmp_path / "gain.data"
    np.savetxt(path, np.column_stack([FREQ[:3], [1, 2, 3], [0, -1, 1]]))
    freq, gain = stab.read_complex(path)
    assert np.allclose(gain, [1, 2 - 1j, 3 + 1j])
    path.write_text("1e3 1.0\n1e4 nonsense 2\n")
    with pytest.raises(stab.MeasureError):
        stab.read_complex(path)
    with pytest.raises(stab.MeasureError):
        stab.read_complex(tmp_path / "missing.data")


# CALIBRATED CODE

def margin_log(first_strong):
    lines = [f"replica_margin_{code} = 0.30 {0.29 if code >= first_strong else 0.31}" for code in range(32)]
    return "\n".join(lines) + "\n"


def test_calibrated_code_is_the_highest_weak_code():
    assert stab.calibrated_code(margin_log(14)) == 13
    assert stab.calibrated_code(margin_log(1)) == 0


def test_calibrated_code_out_of_range_fails():
    with pytest.raises(stab.MeasureError):
        stab.calibrated_code(margin_log(0))
    with pytest.raises(stab.MeasureError):
        stab.calibrated_code(margin_log(32))


# SELECT LINES

@pytest.mark.parametrize("code, fine, coarse", [(0, 0, 0), (13, 5, 1), (8, 0, 1), (7, 7, 0), (31, 7, 3)])
def test_code_levels_select_one_tap(monkeypatch, code, fine, coarse):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    levels = dict(stab.code_levels(code))
    assert list(levels) == stab.SELECT_LINES
    # Line 0 of each set is active low.
    for kind, chosen, count in (("fine", fine, 8), ("coarse", coarse, 4)):
        for line in range(count):
            selected = line == chosen
            assert levels[f"{kind}{line}"] == (1.08 if selected != (line == 0) else 0.0), (kind, line)


def test_code_zero_leaves_every_line_low(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert all(level == 0.0 for _, level in stab.code_levels(0))


def test_dac_instance_follows_the_port_order():
    words = stab.dac_instance("rd", "ibt").split()
    assert words[2:14] == [f"fine{line}" for line in range(7, -1, -1)] + [f"coarse{line}" for line in range(3, -1, -1)]
    assert words[14:] == ["vbr", "vbg", "rd", "ibt", "vdd", "0", "bias_dac"]
