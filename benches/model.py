import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import measure  # noqa: E402
import odimix  # noqa: E402
import stab  # noqa: E402

FLO = 2.42e9
FIF = 20e6
IF_CURVE = [2e6, 4e6, 10e6, 20e6, 40e6, 80e6]
# The LO itself is left out: there the IF would be zero.
S11_CURVE = np.array([f for f in np.arange(2.30e9, 2.601e9, 10e6) if abs(f - FLO) > 1e6])
IF_GRID = 2e6
# Window of the transistor gain: the gates settle within 17 ns of the LO starting.
CHAIN_WINDOW = (20e-9, 70e-9)
# The tones and power of the transistor two-tone bench, for the same intercept.
TWO_TONE_IF = (30e6, 40e6)
TWO_TONE_DBM = -20.0
DC_STAND_IN = 1e3
SIDEBANDS = 15
PRF_DBM = -30
PLO_DBM = 0
GATE_SWEEP = (-0.3, 1.7, 0.05)
RF_SWEEP = 0.25
# Drives of the TIA, (iP - iN)/2 peak, from its third-order region through its compression,
# at the IF and at 50 MHz, the top of the band the two-tone figure uses. The higher drives
# at 50 MHz give about the same outputs. Each tone settles for 100 ns, the settling time of
# the common-mode loop.
TIA_TONES = {FIF: (0.5e-3, 1.0e-3, 1.5e-3, 2.0e-3), 50e6: (0.7e-3, 1.4e-3, 2.1e-3, 2.8e-3)}
TIA_SETTLE_S = 100e-9
# The TIA's network functions in 1 MHz steps up to the baseband's edge at a tenth of the LO
TIA_AC = (1e6, 250e6, 250)
CAP_GATES = np.arange(-0.3, 1.701, 0.05)


class BenchError(Exception):
    pass


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def kelvin():
    return float(os.environ["SIGNOFF_TEMP"]) + 273.15


def preamble(title, header, netlist, code, tia=False, dac=True):
    lines = [
        f"odimix model: {title}",
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "xvref vicm vrd vocm vdd 0 vref",
    ]
    # A deck that uses none of the DAC's outputs leaves it out, because its transistors
    # would set most of the deck's time.
    if dac:
        lines.append("iref 0 iref 10u")
        lines += [f"v{line} {line} 0 {level}" for line, level in stab.code_levels(code)]
        lines.append(stab.dac_instance("rd", "ibt" if tia else "vdd"))
    return lines


def lo_sources():
    elo = 0.5 * np.sqrt(8 * 100 * 1e-3 * 10 ** (PLO_DBM / 10))
    return [
        f"vlop lop_src 0 dc 0 sin(0 {elo:.6g} {FLO:g} 0)",
        f"vlon lon_src 0 dc 0 sin(0 {elo:.6g} {FLO:g} 0 0 180)",
        "rlop lop_src lop 50",
        "rlon lon_src lon 50",
    ]


def frequency_list():
    """Every sideband of every IF in the curve, and the LO harmonics."""
    freqs = {DC_STAND_IN}
    for fif in IF_CURVE:
        for k in range(-SIDEBANDS, SIDEBANDS + 1):
            freqs.add(abs(fif + k * FLO))
    for frf in S11_CURVE:
        for k in range(-SIDEBANDS, SIDEBANDS + 1):
            freqs.add(abs(frf - FLO + k * FLO))
    for k in range(1, SIDEBANDS + 1):
        freqs.add(k * FLO)
    return sorted(freqs)


def ac_windows():
    """Linear sweeps that hold the frequency list: one about each LO harmonic, in steps of the IF grid."""
    reach = max(max(IF_CURVE), np.max(np.abs(S11_CURVE - FLO)))
    windows = [(DC_STAND_IN, DC_STAND_IN, 1), (IF_GRID, reach, int(round(reach / IF_GRID)))]
    for k in range(1, SIDEBANDS + 1):
        windows.append((k * FLO - reach, k * FLO + reach, int(round(2 * reach / IF_GRID)) + 1))
    return windows


def ac_loop(lets, path):
    """ac over each window, appended to one data file: frequency, then each complex vector."""
    lines = ["set appendwrite", "set wr_singlescale", "set wr_vecnames = false"]
    for start, stop, points in ac_windows():
        lines += [f"ac lin {points} {start:.9g} {stop:.9g}"] + [f"let {let}" for let in lets]
        lines.append(f"wrdata {path} {' '.join(let.split(' =')[0] for let in lets)}")
        lines.append("destroy all")
    return lines


# BLOCK DECKS

def switch_deck(side, header, netlist, code):
    """DC table of one switch's channel current: gate swept, RF node about VICM, drain at VICM."""
    gate, other = ("gp", "gn") if side == 1 else ("gn", "gp")
    drain = "mdp" if side == 1 else "mdn"
    lines = preamble(f"switch {side} channel current", header, netlist, code, dac=False)
    lines += [
        f"vdrain {drain} vicm 0",
        "vrf rf vicm 0",
        f"vgate {gate} 0 0",
        f"vother {other} 0 0",
        f"xcore rf {'mdp' if side == 1 else 'vicm'} {'vicm' if side == 1 else 'mdn'} gp gn 0 0 drvp drvn 0 vicm vicm vdd 0 core",
        ".control",
        "op",
        "let level = v(vicm)",
        "echo vicm_level = $&level",
        f"dc vrf {-RF_SWEEP} {RF_SWEEP} 0.01 vgate {GATE_SWEEP[0]} {GATE_SWEEP[1]} {GATE_SWEEP[2]}",
        "let channel = -i(vdrain)",
        f"wrdata switch{side}.data channel",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def capacitance_deck(header, netlist, code):
    """RF-node capacitance and gate-to-RF capacitance of each switch over its gate voltage, at the LO."""
    lines = preamble("switch capacitances", header, netlist, code, dac=False)
    lines += [
        "vdrainp mdp vicm 0",
        "vdrainn mdn vicm 0",
        "vrf rf vicm dc 0 ac 0",
        "vgp gp 0 dc 0 ac 0",
        "vgn gn 0 dc 0 ac 0",
        "xcore rf mdp mdn gp gn 0 0 drvp drvn 0 vicm vicm vdd 0 core",
        ".control",
        "set appendwrite",
        "set wr_singlescale",
        "set wr_vecnames = false",
    ]
    omega = 2 * np.pi * FLO
    for side, gate, other in ((1, "vgp", "vgn"), (2, "vgn", "vgp")):
        lines.append(f"alter @{other}[dc] = 0")
        for level in CAP_GATES:
            lines += [
                f"alter @{gate}[dc] = {level:.4f}",
                "alter @vrf[acmag] = 1",
                f"ac lin 1 {FLO:g} {FLO:g}",
                f"let crf = imag(-i(vrf))/{omega:.9g}",
                'set crf_value = "$&crf"',
                "alter @vrf[acmag] = 0",
                f"alter @{gate}[acmag] = 1",
                f"ac lin 1 {FLO:g} {FLO:g}",
                f"let cgate = imag(i(vrf))/{omega:.9g}",
                f"alter @{gate}[acmag] = 0",
                f"echo cap{side} = {level:.4f} $crf_value $&cgate",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def gate_deck(header, netlist, code):
    """Switch gates with the LO running, in the whole odimix at the code, RF port terminated."""
    lines = top_deck("gate waveforms", header, netlist, code)
    lines += [
        "rrf rfin 0 50",
        ".control",
        "set xtrtol=7",
    ]
    lines += select_bridges(code)
    lines += [
        "save v(xdut.gp) v(xdut.gn)",
        "* reltol 1e-3: at fast the model's gain, NF and IIP3 did not move against 1e-4",
        "option reltol=1e-3",
        "tran 2p 24n 0 4p",
        "linearize v(xdut.gp) v(xdut.gn)",
        "wrdata gates.data v(xdut.gp) v(xdut.gn)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def match_deck(header, netlist, code):
    """The match from the 50 ohm source: open-circuit transfer, Thevenin impedance, and back to the source."""
    lines = preamble("match", header, netlist, code, dac=False)
    lines += [
        "vsrc src 0 dc 0 ac 0",
        "rsrc src rfin 50",
        "xmatch rfin rf 0 rf_match",
        "* 1 Gohm gives the RF node, behind the series capacitor, a DC path",
        "rdc rf 0 1g",
        "iinj 0 rf dc 0 ac 0",
        ".control",
        "alter @vsrc[acmag] = 1",
    ]
    lines += ac_loop(["h = v(rf)", "zopen = v(rfin)/(-i(vsrc))"], "match_h.data")
    lines += ["alter @vsrc[acmag] = 0", "alter @iinj[acmag] = 1"]
    lines += ac_loop(["z = v(rf)", "back = v(rfin)/v(rf)"], "match_z.data")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def baseband_deck(header, netlist, code):
    """MDP and MDN with the drain capacitors, the switches off and the TIA, driven by currents."""
    lines = preamble("baseband", header, netlist, code, tia=True)
    lines += [
        "xcore rf mdp mdn 0 0 0 0 drvp drvn 0 vicm vicm vdd 0 core",
        "xcaps 0 0 vbg vbg vbg mdp mdn 0 core_caps",
        "vrf rf vicm 0",
        "cwmdp mdp 0 40f",
        "cwmdn mdn 0 40f",
        "xtia mdp mdn ifp ifn vicm vocm ibt vdd 0 tia",
        "rload ifp ifn 10k",
        "cload ifp ifn 2p",
        "iinp 0 mdp dc 0 ac 0",
        "iinn 0 mdn dc 0 ac 0",
        ".control",
        "alter @iinp[acmag] = 1",
        "alter @iinn[acmag] = 1",
        "alter @iinn[acphase] = 180",
    ]
    lines += ac_loop(["zd = v(mdp)", "zdn = v(mdn)", "zt = v(ifp) - v(ifn)"], "baseband_d.data")
    lines += ["alter @iinn[acphase] = 0"]
    lines += ac_loop(["zc = v(mdp)", "zcn = v(mdn)"], "baseband_c.data")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tia_on_switches(source_ohm, noiseless=False, sensed=False):
    """The TIA with the switches' IF impedance and the drain capacitors at its inputs, and the IF load."""
    flag = " noisy=0" if noiseless else ""
    inputs = ["mdp", "mdn"]
    lines = [
        "xcaps 0 0 vbg vbg vbg mdp mdn 0 core_caps",
        "cwmdp mdp 0 40f",
        "cwmdn mdn 0 40f",
        f"rsource mdp mdn {source_ohm:.6g}{flag}",
    ]
    if sensed:
        inputs = ["tip", "tin"]
        lines += ["vsensep mdp tip 0", "vsensen mdn tin 0"]
    return lines + [
        f"xtia {' '.join(inputs)} ifp ifn vicm vocm ibt vdd 0 tia",
        f"rload ifp ifn 10k{flag}",
        "cload ifp ifn 2p",
    ]


def tia_if_deck(header, netlist, code, source_ohm):
    """The TIA on the switches' IF impedance: its network functions, then a tone at each drive and frequency."""
    lines = preamble("TIA at the IF", header, netlist, code, tia=True)
    lines += tia_on_switches(source_ohm, sensed=True)
    lines += [
        "* u in amperes is the control voltage in volts",
        f"vcontrol u 0 dc 0 ac 0 sin(0 0 {FIF:g})",
        "ginp 0 mdp u 0 1",
        "ginn mdn 0 u 0 1",
        "* currents into the Miller nodes and the outputs, for the paths' responses",
        "imillerp 0 xtia.s1p dc 0 ac 0",
        "imillern xtia.s1n 0 dc 0 ac 0",
        "ioutp 0 ifp dc 0 ac 0",
        "ioutn ifn 0 dc 0 ac 0",
        ".control",
        "option reltol=1e-3",
        "set wr_singlescale",
        "set wr_vecnames = false",
    ]
    sweep = f"ac lin {TIA_AC[2]} {TIA_AC[0]:g} {TIA_AC[1]:g}"
    for source, path, vectors in (
            ("vcontrol", "tia_ac_input.data", "v(ifp)-v(ifn) v(mdp)-v(mdn) v(xtia.s1p)-v(xtia.s1n)"),
            ("imillerp imillern", "tia_ac_miller.data", "v(ifp)-v(ifn)"),
            ("ioutp ioutn", "tia_ac_output.data", "v(ifp)-v(ifn)")):
        lines += [f"alter @{name}[acmag] = 1" for name in source.split()]
        lines += [sweep, f"wrdata {path} {vectors}", "destroy all"]
        lines += [f"alter @{name}[acmag] = 0" for name in source.split()]
    lines += [
        "* the share of the IF current that enters the amplifier",
        "alter @vcontrol[acmag] = 1",
        f"ac lin 1 {FIF:g} {FIF:g}",
        f"wrdata {INPUT_SHARE_FILE} i(vsensep)",
        "destroy all",
        "alter @vcontrol[acmag] = 0",
        "unset wr_singlescale",
    ]
    for freq, drives in TIA_TONES.items():
        for index, drive in enumerate(drives):
            lines += [
                f"alter @vcontrol[sin] = [ 0 {drive:g} {freq:g} ]",
                f"tran 0.1n {TIA_SETTLE_S + 1 / freq:g} {TIA_SETTLE_S:g} 0.2n",
                "linearize v(u) v(ifp) v(ifn)",
                f"wrdata {tia_tone_file(freq, index)} v(u) v(ifp)-v(ifn)",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


INPUT_SHARE_FILE = "tia_input_share.data"


def input_loss_db(directory):
    """IF current lost into the TIA's input on the switches' source at FIF, in dB."""
    table = read_table(os.path.join(directory, INPUT_SHARE_FILE), 3)
    if table.shape[0] != 1:
        raise BenchError(f"{INPUT_SHARE_FILE}: {table.shape[0]} points")
    return 20 * np.log10(abs(table[0, 1] + 1j * table[0, 2]))


def tia_tone_file(freq, index):
    return f"tia_{freq / 1e6:g}mhz_{index}.data"


def tia_tones(directory, freq, small):
    """Linear output peak of each tone at freq through the TIA, and its fundamental over its linear output."""
    stop = TIA_SETTLE_S + 1 / freq
    amplitudes, gains = [], []
    for index in range(len(TIA_TONES[freq])):
        time, signals = measure.read_wrdata(os.path.join(directory, tia_tone_file(freq, index)), ["u", "out"])
        drive = measure.tone(time, signals["u"], freq, TIA_SETTLE_S, stop)
        output = measure.tone(time, signals["out"], freq, TIA_SETTLE_S, stop)
        linear = drive * small
        amplitudes.append(abs(linear))
        gains.append(output / linear)
    return np.array(amplitudes), np.array(gains)


def tia_network(directory):
    """The TIA's tabled network functions: transimpedance, pair and Miller voltages, and two responses."""
    freqs = np.linspace(*TIA_AC)
    columns = {}
    for path, names in (("tia_ac_input.data", ("transimpedance", "pair", "miller")),
                        ("tia_ac_miller.data", ("from_miller",)),
                        ("tia_ac_output.data", ("from_output",))):
        table = read_table(os.path.join(directory, path), 1 + 2 * len(names))
        if table.shape[0] != freqs.size or np.max(np.abs(table[:, 0] - freqs)) > 1e-6 * freqs[-1]:
            raise BenchError(f"{path}: not the sweep of {TIA_AC[2]} points from {TIA_AC[0]:g} to {TIA_AC[1]:g} Hz")
        for i, name in enumerate(names):
            columns[name] = table[:, 1 + 2 * i] + 1j * table[:, 2 + 2 * i]
    return freqs, columns


def tia_model(directory):
    """The TIA's large-signal model, with the tones it was fitted to, from the TIA deck's tables.

    The TIA distorts in two places. The input pair is driven by the loop's error, which
    grows as the loop gain falls with frequency, and its current reaches the output through
    the Miller node. The output stage is driven by the Miller node, which follows the
    output nearly flat. Terms at one frequency can't follow both, so the tones at two
    frequencies give each path its own.
    """
    freqs, columns = tia_network(directory)
    reference = int(np.argmin(np.abs(freqs - FIF)))
    transimpedance = columns["transimpedance"]

    def normalised(values):
        return odimix.tabled(freqs, values / values[reference])

    controls = [normalised(columns["pair"] / transimpedance), normalised(columns["miller"] / transimpedance)]
    responses = [normalised(columns["from_miller"]), normalised(columns["from_output"])]
    tones, fits = {}, []
    for freq in TIA_TONES:
        index = int(np.argmin(np.abs(freqs - freq)))
        tones[freq] = tia_tones(directory, freq, transimpedance[index])
        fits.append(odimix.fit_tia(*tones[freq]))
    tia = odimix.split_tia(FIF, normalised(transimpedance), controls, responses, list(TIA_TONES), fits)
    return tia, tones


def noise_deck(header, netlist, code, source_ohm):
    """The TIA's output noise with the switches' IF impedance, noiseless, across its inputs."""
    lines = preamble("TIA noise", header, netlist, code, tia=True)
    lines += tia_on_switches(source_ohm, noiseless=True)
    lines += [
        "iin 0 mdp dc 0 ac 1",
        ".control",
        "* ngspice's noise analysis runs only on its own sparse solver, not on KLU",
        "option sparse",
    ]
    for index, freq in enumerate(IF_CURVE):
        lines += [
            f"noise v(ifp, ifn) iin lin 1 {freq:g} {freq:g} 1",
            f"print all > noise_{index}.txt",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def replica_deck(header, netlist, code):
    """The replica's current with its drain held at VRD, at the final code and one above, and its target."""
    lines = preamble("replica current", header, netlist, code)
    lines[-1] = stab.dac_instance("rdtarget", "vdd")
    lines += [
        "* VRD through a unity buffer, so neither current moves the string",
        "evrd vrdlevel 0 vrd 0 1",
        "vtarget rdtarget vrdlevel 0",
        "vforce rdrep vrdlevel 0",
        "xcore vicm vicm vicm 0 0 0 0 drvp drvn vbr rdrep vicm vdd 0 core",
        ".control",
    ]
    for tag, trial in (("final", code), ("above", min(code + 1, 31))):
        lines += [f"alter @v{line}[dc] = {level}" for line, level in stab.code_levels(trial)]
        lines += ["op", "let replica = -i(vforce)", "let target = i(vtarget)",
                  f"echo replica_{tag} = $&replica $&target"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def top_netlist():
    """The odimix top from its schematic, with its leaves taken from the run's netlist."""
    with open("cells/odimix.spice") as stream:
        text = stream.read()
    text = re.sub(r"^\.include.*$", "", text, flags=re.MULTILINE | re.IGNORECASE)
    return text.replace("$ROOT", os.getcwd())


def top_deck(title, header, netlist, code):
    """The whole odimix with its LO, clock held high and reset held, loaded at the IF."""
    lines = [
        f"odimix model: {title}",
        f".include {header}",
        f".include {netlist}",
        ".include top.spice",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 10u",
        "xdut rfin lop lon ifp ifn clk rst_n start done iref vdd 0 odimix",
    ]
    lines += lo_sources()
    lines += [
        "vclk clk 0 {vdd}",
        "vrst rst_n 0 0",
        "vstart start 0 0",
        "rload ifp ifn 10k",
        "cload ifp ifn 2p",
    ]
    return lines


def select_bridges(code):
    """The select line bridges forced to the code by their output levels, whatever the logic holds.
    One parameter an altermod, because ngspice 45 applies only the first of several."""
    return [f"altermod {line.rstrip('0123456789')}_bridge{line[-1]} {side}={level}"
            for line, level in stab.code_levels(code) for side in ("out_low", "out_high")]


def chain_deck(header, netlist, code):
    """The whole odimix at a forced code: LO and RF from the start, one 50 ns window from 20 ns."""
    erf = odimix.emf_peak(PRF_DBM)
    lines = top_deck("transistor gain at the calibrated code", header, netlist, code)
    lines += [
        f"vrf src 0 dc 0 sin(0 {erf:.6g} {FLO + FIF:g} 0)",
        "rrf src rfin 50",
        ".control",
        "set xtrtol=7",
    ]
    lines += select_bridges(code)
    lines += [
        "save v(src) v(ifp) v(ifn)",
        "* reltol 3e-4, as in the chain bench",
        "option reltol=3e-4",
        f"tran 10p {CHAIN_WINDOW[1]:g} 0 40p",
        "linearize v(src) v(ifp) v(ifn)",
        "wrdata chain.data v(src) v(ifp) v(ifn)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# READING

def read_table(path, columns):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: expected {columns} finite columns")
    return table


def complex_columns(path, count):
    """wrdata of complex vectors with a single scale: frequency, then real and imaginary of each."""
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], path), 1 + 2 * count)
    freqs = table[:, 0]
    for freq in frequency_list():
        if np.min(np.abs(freqs - freq)) > 1e-6 * freq:
            raise BenchError(f"{path}: {freq:g} Hz is missing")
    return freqs, [table[:, 1 + 2 * i] + 1j * table[:, 2 + 2 * i] for i in range(count)]


def lookup(freqs, values):
    """A tabled network function at the listed frequencies; its lowest entry stands in for DC."""
    def function(freq):
        freq = max(freq, DC_STAND_IN)
        index = int(np.argmin(np.abs(freqs - freq)))
        if abs(freqs[index] - freq) > 1e-6 * max(freq, 1.0):
            raise BenchError(f"{freq:g} Hz is not in the frequency list")
        return values[index]
    return function


def echoed_rows(log, name, count):
    rows = []
    for match in re.finditer(rf"^{name} = (.*)$", log, re.MULTILINE):
        try:
            values = [float(v) for v in match.group(1).split()]
        except ValueError as error:
            raise BenchError(f"{name}: {match.group(1)}") from error
        if len(values) != count:
            raise BenchError(f"{name}: {match.group(1)}")
        rows.append(values)
    if not rows:
        raise BenchError(f"{name} missing from the log")
    return np.array(rows)


# TIA devices by group, as instance names inside xtia. Devices outside xtia (the
# references and the bias DAC) and the TIA's unlisted ones (tail, output stage, bias
# mirror) are counted apart.
TIA_NOISE_GROUPS = {
    "pair": ["xm10", "xm11"],
    "loads": (["xm12", "xm13", "xr10", "xr11", "xm5"]
              + [f"xr{n}" for n in (*range(120, 126), *range(130, 136))]),
    "rf": ["xr30", "xr31", "xr32", "xr33", "xr30s", "xr31s", "xr32s", "xr33s"],
    "sinks": ["xm60", "xm61"] + [f"xr{n}" for n in range(100, 108)],
    "common_mode": (["xm4", "xm6", "xr40", "xr41", "xm40", "xm41", "xm42", "xm43"]
                    + [f"xr{n}" for n in range(50, 82)] + [f"xr{n}s" for n in range(50, 82)]
                    + ["xm55", "xm56", "xm57", "xm58", "xm59"]
                    + [f"xr{n}" for n in range(90, 96)]),
}
CONTRIBUTION = re.compile(r"onoise_(?:[a-z]\.)?((?:x\w+\.)*)(\w+)\.\w+")


def noise_groups(values, groups=TIA_NOISE_GROUPS):
    """Output noise density (V^2/Hz) of each device group, from ngspice's noise densities (V/rtHz).

    values maps lower-case names, as printed after .noise, to densities. A device's own
    sources (its name, an underscore and a suffix) are left out, because the device's
    total is printed too. Every group must hold a device, and the groups with the rest
    must add up to onoise_spectrum.
    """
    if "onoise_spectrum" not in values:
        raise BenchError("no onoise_spectrum")
    owner = {device: group for group, devices in groups.items() for device in devices}
    psd = {group: 0.0 for group in groups}
    psd["tia_other"] = psd["outside"] = 0.0
    found = set()
    for name, value in values.items():
        if name in ("onoise_spectrum", "onoise_total", "inoise_spectrum", "inoise_total", "frequency"):
            continue
        parts = name.split("_")
        if any("_".join(parts[:cut]) in values for cut in range(2, len(parts))):
            continue
        match = CONTRIBUTION.fullmatch(name)
        if not match:
            raise BenchError(f"unparsed noise contribution {name}")
        path, device = match.group(1), match.group(2)
        if path == "xtia.":
            group = owner.get(device, "tia_other")
            found.add(group)
        else:
            group = "outside"
        psd[group] += value ** 2
    missing = [group for group in groups if group not in found]
    if missing:
        raise BenchError(f"no TIA device of group {', '.join(missing)} in the noise output")
    total = values["onoise_spectrum"] ** 2
    if abs(sum(psd.values()) - total) > 0.01 * total:
        raise BenchError(f"the contributions add up to {sum(psd.values()):.4g} V^2/Hz, not {total:.4g}")
    return psd


def noise_psd(directory, index):
    """Total output noise density (V^2/Hz) and its share by device group, from one printed noise plot."""
    with open(os.path.join(directory, f"noise_{index}.txt")) as stream:
        text = stream.read()
    values = {name.lower(): float(value) for name, value in
              re.findall(r"^(\S+) = (\S+)$", text, re.MULTILINE)}
    try:
        groups = noise_groups(values)
    except BenchError as error:
        raise BenchError(f"noise_{index}.txt: {error}") from None
    return values["onoise_spectrum"] ** 2, groups


# MAIN

def main(argv):
    # "gain": the blocks of the small-signal conversion gain alone, a short run on which
    # the planted LO fault is judged
    if argv not in ([], ["gain"]):
        raise BenchError(f"unknown arguments {argv}")
    gain_only = argv == ["gain"]
    directory = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # CALIBRATED CODE
    log = stab.simulate(stab.code_deck(header, netlist), "code.sp", directory)
    code = stab.calibrated_code(log)
    print(f"cal_code = {code}")

    # BLOCK SIMULATIONS
    with open(os.path.join(directory, "top.spice"), "w") as stream:
        stream.write(top_netlist())
    stab.simulate(switch_deck(1, header, netlist, code), "switch1.sp", directory)
    log = stab.simulate(switch_deck(2, header, netlist, code), "switch2.sp", directory)
    vicm = stab.echoed(log, "vicm_level")[0]
    log = stab.simulate(capacitance_deck(header, netlist, code), "caps.sp", directory)
    caps = {side: echoed_rows(log, f"cap{side}", 3) for side in (1, 2)}
    stab.simulate(gate_deck(header, netlist, code), "gates.sp", directory)
    stab.simulate(match_deck(header, netlist, code), "match.sp", directory)
    stab.simulate(baseband_deck(header, netlist, code), "baseband.sp", directory)

    # SWITCH FITS
    rf_steps = int(round(2 * RF_SWEEP / 0.01)) + 1
    gates = np.arange(GATE_SWEEP[0], GATE_SWEEP[1] + GATE_SWEEP[2] / 2, GATE_SWEEP[2])
    fits = {}
    for side in (1, 2):
        table = read_table(os.path.join(directory, f"switch{side}.data"), 2)
        if table.shape[0] != rf_steps * gates.size:
            raise BenchError(f"switch{side}.data: {table.shape[0]} points")
        offset = table[:rf_steps, 0]
        current = table[:, 1].reshape(gates.size, rf_steps)
        fits[side] = odimix.fit_switch(gates, offset, current)

    # GATE WAVEFORMS, LAST EIGHT LO PERIODS
    time, signals = measure.read_wrdata(os.path.join(directory, "gates.data"), ["gp", "gn"])
    period = 1 / FLO
    start = time[-1] - 8 * period
    points = 128
    grid = start + np.arange(8 * points) * period / points
    gp = np.interp(grid, time, signals["gp"]).reshape(8, points).mean(axis=0)
    gn = np.interp(grid, time, signals["gn"]).reshape(8, points).mean(axis=0)

    # NETWORK FUNCTIONS
    _, (h, z_open) = complex_columns("match_h.data", 2)
    freqs, (z, back) = complex_columns("match_z.data", 2)
    _, (zd, zdn, zt) = complex_columns("baseband_d.data", 3)
    _, (zc, zcn) = complex_columns("baseband_c.data", 2)
    yd, yc = 2 / (zd - zdn), 2 / (zc + zcn)
    ybb = np.zeros((freqs.size, 2, 2), dtype=complex)
    ybb[:, 0, 0] = ybb[:, 1, 1] = (yd + yc) / 2
    ybb[:, 0, 1] = ybb[:, 1, 0] = (yc - yd) / 2

    # Each sweep holds the other switch off, so the RF node's fixed part is counted once.
    cap_gate = caps[1][:, 0]
    both_off = np.interp(0.0, cap_gate, caps[1][:, 1])
    mixer = odimix.Mixer(
        flo=FLO,
        g1=odimix.conductance(fits[1], gates, gp),
        g2=odimix.conductance(fits[2], gates, gn),
        c1=np.interp(gp, cap_gate, caps[1][:, 1]) - both_off / 2,
        c2=np.interp(gn, cap_gate, caps[2][:, 1]) - both_off / 2,
        source_h=lookup(freqs, h),
        source_z=lookup(freqs, z),
        baseband_y=lookup(freqs, ybb),
        transimpedance=lookup(freqs, zt),
        sidebands=SIDEBANDS,
    )

    if gain_only:
        print(f"gain_db = {odimix.conversion_gain_db(mixer, FIF):.3f}")
        return

    log = stab.simulate(replica_deck(header, netlist, code), "replica.sp", directory)
    replica_final, target = stab.echoed(log, "replica_final")
    replica_above, _ = stab.echoed(log, "replica_above")

    # TIA AT THE IF
    source_ohm = odimix.baseband_source_impedance(mixer, FIF).real
    stab.simulate(tia_if_deck(header, netlist, code, source_ohm), "tia_if.sp", directory)
    tia, tia_tone_table = tia_model(directory)

    # MODEL FIGURES
    gain = odimix.conversion_gain_db(mixer, FIF)
    large = odimix.LargeSignal(
        mixer=mixer, fif=FIF,
        gate1=odimix.resample_period(gp, 32), gate2=odimix.resample_period(gn, 32),
        fit1=fits[1], fit2=fits[2], gate_grid=gates,
        tia=tia,
    )
    icp1db = odimix.compression_point_dbm(large)
    switches_alone = odimix.LargeSignal(**{**large.__dict__, "tia": odimix.Tia(
        tia.reference, tia.transfer, tia.controls, tia.responses, np.zeros_like(tia.terms))})
    tia_alone = odimix.LargeSignal(**{**large.__dict__, "fit1": fits[1][:, :2], "fit2": fits[2][:, :2]})
    drop_switches = gain - odimix.gain_over_power(switches_alone, [icp1db])[0]
    drop_tia = gain - odimix.gain_over_power(tia_alone, [icp1db])[0]
    s11_curve = np.array([20 * np.log10(abs(odimix.reflection(
        lookup(freqs, z_open)(f), lookup(freqs, h)(f), lookup(freqs, z)(f),
        odimix.rf_input_impedance(mixer, f)))) for f in S11_CURVE])
    iip3 = odimix.iip3_dbm(large)
    iip3_tones = odimix.iip3_tones_dbm(large, *TWO_TONE_IF, TWO_TONE_DBM)
    leak = odimix.lo_leakage_dbm(
        mixer, gp, gn,
        odimix.gate_charge(cap_gate, caps[1][:, 2]), odimix.gate_charge(cap_gate, caps[2][:, 2]),
        cap_gate, lookup(freqs, back))

    # NOISE ESTIMATE
    log = stab.simulate(noise_deck(header, netlist, code, source_ohm), "noise.sp", directory)
    noise_curve = []
    for index, fif in enumerate(IF_CURVE):
        tia_psd, group_psd = noise_psd(directory, index)
        shares = odimix.noise_shares(mixer, fif, tia_psd, kelvin())
        noise_curve.append(shares.noise_figure_db())
        if fif == FIF:
            nf = shares.noise_figure_db()
            total = (shares.source_signal + shares.source_other + shares.match
                     + shares.switches + shares.tia)
            group_shares = {group: psd / total for group, psd in group_psd.items()}
            switch_share = shares.switches / total
            tia_share = shares.tia / total

    # TRANSISTOR GAIN AT THE SAME CODE
    stab.simulate(chain_deck(header, netlist, code), "chain.sp", directory)
    time, signals = measure.read_wrdata(os.path.join(directory, "chain.data"), ["src", "ifp", "ifn"])
    emf = measure.tone(time, signals["src"], FLO + FIF, *CHAIN_WINDOW)
    output = measure.tone(time, signals["ifp"] - signals["ifn"], FIF, *CHAIN_WINDOW)
    transistor = measure.conversion_gain_db(output, emf)

    powers = np.arange(-40.0, 2.1, 2.0)
    np.savez(os.path.join(directory, "model.npz"),
             code=code, vicm=vicm, gates=gates, gp=gp, gn=gn, g1=mixer.g1, g2=mixer.g2,
             powers=powers,
             gains=odimix.gain_over_power(large, powers),
             s11_freqs=S11_CURVE, s11_curve=s11_curve,
             replica_final=replica_final, replica_above=replica_above, replica_target=target,
             drop_switches=drop_switches, drop_tia=drop_tia,
             two_tone=np.array([odimix.two_tone(large, p, 1e6) for p in np.arange(-40.0, -9.0, 2.0)]),
             two_tone_powers=np.arange(-40.0, -9.0, 2.0),
             if_curve=np.array(IF_CURVE), nf_curve=np.array(noise_curve),
             tia_tone_freqs=np.array(list(TIA_TONES)),
             tia_amplitudes=np.array([tia_tone_table[f][0] for f in TIA_TONES]),
             tia_gains=np.array([tia_tone_table[f][1] for f in TIA_TONES]),
             tia_terms=tia.terms,
             gain=gain, transistor=transistor, icp1db=icp1db, iip3=iip3, iip3_tones=iip3_tones, leak=leak, nf=nf)

    print(f"transistor_gain_db = {transistor:.3f}")
    print(f"gain_db = {gain:.3f}")
    print(f"gain_error_db = {abs(gain - transistor):.3f}")
    print(f"icp1db_dbm = {icp1db:.2f}")
    print(f"drop_switches_db = {drop_switches:.2f}")
    print(f"drop_tia_db = {drop_tia:.2f}")
    degree = 2 * tia.terms.shape[1] + 1
    for freq, (amplitudes, tia_gains) in tia_tone_table.items():
        fitted = 1 + odimix.describing_basis(amplitudes, degree) @ tia.describing_terms(freq)
        for index, (amplitude, tia_gain, fit) in enumerate(zip(amplitudes, tia_gains, fitted)):
            tag = f"tia_{freq / 1e6:g}mhz_tone{index}"
            print(f"{tag}_v = {amplitude:.3f}")
            print(f"{tag}_db = {20 * np.log10(abs(tia_gain)):.3f}")
            print(f"{tag}_deg = {np.degrees(np.angle(tia_gain)):.3f}")
            print(f"{tag}_fit_db = {20 * np.log10(abs(fit)):.3f}")
            print(f"{tag}_fit_deg = {np.degrees(np.angle(fit)):.3f}")
    print(f"iip3_dbm = {iip3:.2f}")
    print(f"iip3_tones_dbm = {iip3_tones:.2f}")
    print(f"lo_leak_dbm = {leak:.2f}")
    print(f"nf_ssb_db = {nf:.2f}")
    print(f"noise_switch_share = {switch_share:.3f}")
    print(f"noise_tia_share = {tia_share:.3f}")
    for group, share in group_shares.items():
        print(f"noise_{group}_share = {share:.3f}")
    print(f"if_source_ohm = {source_ohm:.2f}")
    print(f"tia_in_loss_db = {input_loss_db(directory):.2f}")
    print(f"replica_final_ua = {1e6 * replica_final:.3f}")
    print(f"replica_above_ua = {1e6 * replica_above:.3f}")
    print(f"replica_target_ua = {1e6 * target:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, odimix.ModelError, stab.MeasureError, measure.MeasureError,
            OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
