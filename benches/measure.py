import math
import os
import sys

import numpy as np

SOURCE_OHM = 50.0
WHOLE_PERIOD_TOLERANCE = 1e-3


class MeasureError(Exception):
    pass


# WAVEFORMS

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, written after linearize, as (time, {name: values})."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if table.size == 0:
        raise MeasureError(f"{path}: empty")
    if table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)} for {', '.join(names)}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a number")
    time = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise MeasureError(f"{path}: the vectors have different time points")
    signals = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
    return time, signals


def uniform_step(time):
    steps = np.diff(time)
    if len(steps) < 2 or steps.min() <= 0:
        raise MeasureError("fewer than three time points, or time does not increase")
    if steps.max() - steps.min() > 1e-6 * steps.mean():
        raise MeasureError("time points are not uniform: linearize the vectors before wrdata")
    return steps.mean()


# SPECTRAL LINES

def tone(time, signal, freq, start, stop):
    """Complex peak amplitude of one frequency over a window of whole periods."""
    step = uniform_step(time)
    cycles = freq * (stop - start)
    if abs(cycles - round(cycles)) > WHOLE_PERIOD_TOLERANCE or round(cycles) < 1:
        raise MeasureError(f"window {start:g}..{stop:g} s holds {cycles:.4f} periods of {freq:g} Hz")
    if start < time[0] - step / 2 or stop > time[-1] + step / 2:
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the run ({time[0]:g}..{time[-1]:g} s)")
    inside = (time >= start - step / 2) & (time < stop - step / 2)
    count = int(inside.sum())
    if count < 8 * round(cycles):
        raise MeasureError(f"{count} samples are too few for {round(cycles)} periods of {freq:g} Hz")
    phase = np.exp(-2j * np.pi * freq * time[inside])
    return 2.0 * np.sum(signal[inside] * phase) / count


def dbm(peak_volts, ohms=SOURCE_OHM):
    watts = abs(peak_volts) ** 2 / (2.0 * ohms)
    if watts <= 0:
        raise MeasureError("no power in the line")
    return 10.0 * math.log10(watts / 1e-3)


def conversion_gain_db(if_peak, source_emf_peak):
    """Output voltage over the available source voltage, which is half the source EMF."""
    if source_emf_peak == 0:
        raise MeasureError("the RF source has no amplitude")
    return 20.0 * math.log10(abs(if_peak) / (abs(source_emf_peak) / 2.0))


def reflection_db(port_phasor, emf_phasor):
    """S11 of a port driven by an EMF behind the reference impedance: b/a = 2 V/E - 1."""
    if emf_phasor == 0:
        raise MeasureError("the source has no amplitude")
    gamma = 2.0 * port_phasor / emf_phasor - 1.0
    if gamma == 0:
        return -300.0
    return 20.0 * math.log10(abs(gamma))


# COMPRESSION AND SETTLING

def compression_point(input_dbm, gain_db, drop_db=1.0):
    """Input power where gain first falls drop_db below its small-signal value (the lowest input)."""
    input_dbm, gain_db = np.asarray(input_dbm, float), np.asarray(gain_db, float)
    if len(input_dbm) < 2 or len(input_dbm) != len(gain_db):
        raise MeasureError("compression needs two or more steps, each with a gain")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("input steps must rise")
    target = gain_db[0] - drop_db
    for index in range(1, len(gain_db)):
        if gain_db[index] <= target:
            low, high = gain_db[index - 1], gain_db[index]
            share = (low - target) / (low - high)
            return input_dbm[index - 1] + share * (input_dbm[index] - input_dbm[index - 1])
    return None


def fine_compression_point(input_dbm, gain_db, max_step_db=1.0, drop_db=1.0):
    """Compression point against the first (small-signal) step, found among the fine steps after it.

    A point outside the fine steps is an error, never a bound, so the bench fails loudly.
    """
    input_dbm, gain_db = np.asarray(input_dbm, float), np.asarray(gain_db, float)
    if len(input_dbm) < 3 or len(input_dbm) != len(gain_db):
        raise MeasureError("compression needs a reference step and two or more fine steps, each with a gain")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("input steps must rise")
    fine = np.diff(input_dbm[1:])
    if fine.max() > max_step_db + 0.01:
        raise MeasureError(f"fine steps of {fine.max():.2f} dB, more than {max_step_db:g} dB")
    target = gain_db[0] - drop_db
    if gain_db[1] <= target:
        raise MeasureError(f"gain already {gain_db[0] - gain_db[1]:.2f} dB down at {input_dbm[1]:.2f} dBm, "
                           "the first fine step: the compression point lies below the fine steps")
    point = compression_point(input_dbm, gain_db, drop_db)
    if point is None:
        raise MeasureError(f"gain only {gain_db[0] - gain_db[-1]:.2f} dB down at {input_dbm[-1]:.2f} dBm, "
                           "the last fine step: the compression point lies above the fine steps")
    return point


def settle_time(time, signal, final, tolerance, start=0.0):
    """Time after start until the signal stays within tolerance times |final| of final."""
    if len(time) != len(signal) or len(time) < 2:
        raise MeasureError("settling needs a waveform")
    band = tolerance * abs(final)
    outside = np.nonzero((np.abs(signal - final) > band) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(time) - 1:
        return None
    return time[outside[-1] + 1] - start


# BENCHES

def folder():
    where = os.environ.get("SIGNOFF_DIR")
    if not where:
        raise MeasureError("SIGNOFF_DIR is not set")
    return where


def read_params(path):
    """The 'name = number' lines that a deck echoed into a file."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in open(path):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: unparsed line {line.strip()!r}") from None
        if not equals:
            raise MeasureError(f"{path}: unparsed line {line.strip()!r}")
    return found


def need(params, *names):
    absent = [name for name in names if name not in params]
    if absent:
        raise MeasureError(f"the deck wrote no {', '.join(absent)}")
    return [params[name] for name in names]


def chain(where):
    params = read_params(os.path.join(where, "chain.params"))
    f_rf, f_lo, start, stop = need(params, "frf", "flo", "win_start", "win_stop")
    time, wave = read_wrdata(os.path.join(where, "chain.data"), ["src", "ifp", "ifn"])
    f_if = abs(f_rf - f_lo)
    emf = tone(time, wave["src"], f_rf, start, stop)
    output = tone(time, wave["ifp"] - wave["ifn"], f_if, start, stop)
    return {"gain_db": conversion_gain_db(output, emf)}


def s11(where):
    params = read_params(os.path.join(where, "s11.params"))
    f_rf, start, stop = need(params, "frf", "win_start", "win_stop")
    time, wave = read_wrdata(os.path.join(where, "s11.data"), ["src", "rfin"])
    return {"s11_db": reflection_db(tone(time, wave["rfin"], f_rf, start, stop), tone(time, wave["src"], f_rf, start, stop))}


def p1db(where):
    params = read_params(os.path.join(where, "p1db.params"))
    f_rf, f_lo, first, width, pitch, steps = need(params, "frf", "flo", "win_start", "win_width", "win_pitch", "steps")
    time, wave = read_wrdata(os.path.join(where, "p1db.data"), ["src", "ifp", "ifn"])
    f_if = abs(f_rf - f_lo)
    powers, gains = [], []
    for index in range(int(steps)):
        start = first + index * pitch
        emf = tone(time, wave["src"], f_rf, start, start + width)
        output = tone(time, wave["ifp"] - wave["ifn"], f_if, start, start + width)
        powers.append(dbm(abs(emf) / 2.0))
        gains.append(conversion_gain_db(output, emf))
    figures = {f"gain_step{index}_db": gain for index, gain in enumerate(gains)}
    figures["icp1db_dbm"] = fine_compression_point(powers, gains)
    return figures


def two_tone(where):
    params = read_params(os.path.join(where, "two_tone.params"))
    f_rf1, f_rf2, f_lo, start, stop = need(params, "frf1", "frf2", "flo", "win_start", "win_stop")
    time, wave = read_wrdata(os.path.join(where, "two_tone.data"), ["src", "ifp", "ifn"])
    output = wave["ifp"] - wave["ifn"]
    f_if1, f_if2 = abs(f_rf1 - f_lo), abs(f_rf2 - f_lo)
    sides = {"low": (f_rf1, 2 * f_rf1 - f_rf2), "high": (f_rf2, 2 * f_rf2 - f_rf1)}

    # A second-order line on a product would add to it and hide its slope.
    second_order = [abs(f_if2 - f_if1), 2 * f_if1, 2 * f_if2, f_if1 + f_if2]
    for _, f_product in sides.values():
        f_if = abs(f_product - f_lo)
        if min(abs(f_if - line) for line in second_order) < 0.5 / (stop - start):
            raise MeasureError(f"the product at {f_if:g} Hz shares its line with a second-order one")

    figures = {}
    for side, (f_tone, f_product) in sides.items():
        input_dbm = dbm(tone(time, wave["src"], f_tone, start, stop) / 2.0)
        fundamental = abs(tone(time, output, abs(f_tone - f_lo), start, stop))
        product = abs(tone(time, output, abs(f_product - f_lo), start, stop))
        if fundamental == 0 or product == 0:
            raise MeasureError(f"no line at {abs(f_tone - f_lo):g} or {abs(f_product - f_lo):g} Hz")
        figures[f"im3_{side}_dbv"] = 20 * math.log10(product)
        figures[f"im3_{side}_dbc"] = 20 * math.log10(product / fundamental)
        figures[f"iip3_{side}_dbm"] = input_dbm - figures[f"im3_{side}_dbc"] / 2
    figures["iip3_dbm"] = min(figures["iip3_low_dbm"], figures["iip3_high_dbm"])
    return figures


def leak(where):
    params = read_params(os.path.join(where, "leak.params"))
    f_lo, start, stop, lo_dbm = need(params, "flo", "win_start", "win_stop", "lo_dbm")
    time, wave = read_wrdata(os.path.join(where, "leak.data"), ["rfin"])
    leak_dbm = dbm(tone(time, wave["rfin"], f_lo, start, stop))
    second_dbm = dbm(tone(time, wave["rfin"], 2 * f_lo, start, stop))
    return {"lo_leak_dbm": leak_dbm, "lo_rf_isolation_db": lo_dbm - leak_dbm, "lo2_leak_dbm": second_dbm}


def startup(where):
    params = read_params(os.path.join(where, "startup.params"))
    tolerance, hold = need(params, "tolerance", "hold")
    names = ["vicm", "vocm", "ifcm", "rf", "lop_bias", "lon_bias"]
    time, wave = read_wrdata(os.path.join(where, "startup.data"), names)
    reference = {"rf": wave["vicm"][-1]}
    worst = 0.0
    figures = {}
    for name in names:
        final = reference.get(name, wave[name][-1])
        settled = settle_time(time, wave[name], final, tolerance)
        if settled is None:
            raise MeasureError(f"{name} is still outside {tolerance:.0%} of {final:.4g} V at the end of the run")
        figures[f"{name}_settle_ns"] = settled * 1e9
        worst = max(worst, settled)
    if time[-1] - worst < hold:
        raise MeasureError(f"the last node settles {1e9 * worst:.0f} ns into a {1e9 * time[-1]:.0f} ns run, "
                           f"less than {1e9 * hold:.0f} ns before its end")
    figures["settle_ns"] = worst * 1e9
    return figures


BENCHES = {"chain": chain, "s11": s11, "p1db": p1db, "two_tone": two_tone, "leak": leak, "startup": startup}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder())
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
