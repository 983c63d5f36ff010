import math
import os
import re
import subprocess
import sys

import numpy as np

STATES = ("peak", "idle", "off")
LOOPS = ("tia", "cmfb", "shift")
ZIN_HZ = 20e6
SWEEP = "dec 40 1k 30g"

# Output stage devices a side
OUTPUT_DEVICES = (("out_p", "xm20", "n"), ("out_n", "xm21", "n"),
                  ("source_p", "xm2", "p"), ("source_n", "xm3", "p"),
                  ("shift_p", "xm7", "p"), ("shift_n", "xm8", "p"),
                  ("pull_p", "xm22", "n"), ("pull_n", "xm23", "n"))


class MeasureError(Exception):
    pass


# LOOP GAIN AND MARGIN

def loop_gain(tv, ti):
    """Loop gain from a voltage and a current injection at the same break.

    tv is -v(return)/v(forward) with the series source driven, ti the current into the
    driver side over the current into the loaded side with the shunt source driven.
    The two together give the loop gain whatever the impedances on either side.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape or tv.ndim != 1 or tv.size == 0:
        raise MeasureError("voltage and current injections differ in length")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("injection result is not finite")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, gain):
    """Worst phase margin over the unity crossings of a loop gain, with its frequency."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise MeasureError("frequency and loop gain must be equal vectors of three or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasureError("loop gain is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise and stay positive")

    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain under one at the lowest frequency")
    if gain[0].real <= 0:
        raise MeasureError("loop gain not positive at the lowest frequency (positive feedback)")
    if magnitude[-1] >= 1:
        raise MeasureError("loop gain still over one at the highest frequency")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    level = np.log(np.maximum(magnitude, 1e-300))
    logf = np.log(freq)

    margins = []
    for i in np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        share = level[i] / (level[i] - level[i + 1])
        crossing = math.exp(logf[i] + share * (logf[i + 1] - logf[i]))
        margins.append((180 + phase[i] + share * (phase[i + 1] - phase[i]), crossing))
    if not margins:
        raise MeasureError("no unity crossing")
    return min(margins)


# NETLIST

def subcircuit(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*$", netlist,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasureError(f"subcircuit {name} not in the netlist")
    return match.group(0)


def break_gates(text, breaks, name):
    """Copy of a subcircuit with the MOS gates on each broken net moved to a new port.

    breaks maps a net to the port that takes its gates. The net itself becomes a port
    too, so the deck closes each loop through its own injection sources.
    """
    lines = text.splitlines()
    header = lines[0].split()
    moved = {net: 0 for net in breaks}
    body = []
    for line in lines[1:]:
        fields = line.split()
        if (len(fields) > 5 and fields[0].lower().startswith("x")
                and fields[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos")
                and fields[2] in breaks):
            moved[fields[2]] += 1
            fields[2] = breaks[fields[2]]
            line = " ".join(fields)
        body.append(line)
    for net, count in moved.items():
        if count == 0:
            raise MeasureError(f"no MOS gate on {net} in {header[1]}")
    ports = list(header[2:])
    for net, port in breaks.items():
        ports += [port] if net in ports else [net, port]
    return "\n".join([".subckt " + name + " " + " ".join(ports)] + body[:-1] + [f".ends {name}"]), moved


# DECKS

def supply():
    return float(os.environ["SIGNOFF_VDD"])


# The DAC's select lines in its port order: the tap within a group, then the group
SELECT_LINES = [f"fine{line}" for line in range(7, -1, -1)] + [f"coarse{line}" for line in range(3, -1, -1)]


def code_levels(code):
    """Each select line's level at the code: one FINE and one COARSE line selected, line 0
    of each set active low."""
    selected = {f"fine{code % 8}", f"coarse{code // 8}"}
    return [(line, supply() if (line in selected) != line.endswith("0") else 0.0) for line in SELECT_LINES]


def dac_instance(rd, ibt):
    return f"xdac iref {' '.join(SELECT_LINES)} vbr vbg {rd} {ibt} vdd 0 bias_dac"


def code_deck(header, netlist):
    lines = [
        "odimix stab: calibrated code from the replica at DC",
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "xvref vicm vrd vocm vdd 0 vref",
        "iref 0 iref 10u",
    ]
    lines += [f"v{line} {line} 0 0" for line in SELECT_LINES]
    lines += [
        dac_instance("rd", "vdd"),
        "* switch drains and RF node at VICM, gates on VBG, LO idle",
        "xcore vicm vicm vicm vbg vbg 0 0 drvp drvn vbr rd vicm vdd 0 core",
        ".control",
    ]
    for code in range(32):
        lines += [f"alter @v{line}[dc] = {level}" for line, level in code_levels(code)]
        lines += ["op", "let vrd_level = v(vrd)", "let rd_level = v(rd)",
                  f"echo replica_margin_{code} = $&vrd_level $&rd_level"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def state_deck(state, code, header, netlist, cell):
    lines = [
        f"odimix stab: IF amplifier loops, mixer state {state}",
        f".include {header}",
        f".include {netlist}",
        f".include {cell}",
        "",
        "* SUPPLY, REFERENCES, BIAS",
        "vdd vdd 0 {vdd}",
        "vddtia vddtia 0 {vdd}",
        "xvref vicm vrd vocm vdd 0 vref",
        "iref 0 iref 10u",
    ]
    lines += [f"v{line} {line} 0 {level}" for line, level in code_levels(code)]
    lines.append(dac_instance("rd", "ibt"))
    # Newton starts the line drivers at their outputs: from zero, at slow_cold, no stepping
    # found the operating point.
    gates = [(line, (supply() - level) if not line.endswith("0") else level) for line, level in code_levels(code)]
    lines.append(".nodeset " + " ".join(f"v(xdac.{line}_gate)={level}" for line, level in gates))
    if state == "peak":
        lines += [
            "* The LO peak is a DC snapshot: one switch fully on, the other at the trough and off.",
            "* The sources stand in for the LO drive, which reaches the gates only through Cc.",
            "vpeak gp 0 {vdd}",
            "vtrough gn 0 0",
        ]
    lines += [
        "",
        "* MIXER, LO IDLE",
        "xcore rf mdp mdn gp gn 0 0 drvp drvn vbr rd vicm vdd 0 core",
        "xcaps drvp drvn gp gn vbg mdp mdn 0 core_caps",
        "xmatch rfin rf 0 rf_match",
        "rsrc rfin 0 50",
        "",
        "* IF AMPLIFIER, LOAD, INPUT PROBE",
        "vsensep mdp inp 0",
        "vsensen mdn inn 0",
        "iprobep 0 inp dc 0 ac 0",
        "iproben 0 inn dc 0 ac 0 180",
        "xtia inp inn ifp ifn vicm vocm ibt vddtia 0 ginp ginn cmo gcmo sg gsg tia_break",
        "rload ifp ifn 10k",
        "cload ifp ifn 2p",
        "",
        "* BREAKS",
        "* Each break is a series source and a shunt current source on the gate side.",
        "vbreakp ginp inp dc 0 ac 0",
        "vbreakn ginn inn dc 0 ac 0 180",
        "ibreakp 0 ginp dc 0 ac 0",
        "ibreakn 0 ginn dc 0 ac 0 180",
        "vbreakc gcmo cmo dc 0 ac 0",
        "ibreakc 0 gcmo dc 0 ac 0",
        "vbreaks gsg sg dc 0 ac 0",
        "ibreaks 0 gsg dc 0 ac 0",
        "",
        ".control",
        "op",
        "let supply = v(vddtia)",
        "let supply_current = i(vddtia)",
        "let tail = v(xtia.tail)",
        "let drain_n = v(xtia.s1n)",
        "let drain_p = v(xtia.s1p)",
        "let tail_vdsat = @n.xtia.xm1.nsg13_lv_pmos[vdss]",
        "let pair_vdsat_n = @n.xtia.xm10.nsg13_lv_pmos[vdss]",
        "let pair_vdsat_p = @n.xtia.xm11.nsg13_lv_pmos[vdss]",
        "echo supply = $&supply $&supply_current",
        "echo pair = $&tail $&drain_n $&drain_p",
        "echo vdsat = $&tail_vdsat $&pair_vdsat_n $&pair_vdsat_p",
    ]
    lines += [f"let {name} = @n.xtia.{device}.nsg13_lv_{kind}mos[ids]" for name, device, kind in OUTPUT_DEVICES]
    lines.append("echo output_currents = " + " ".join(f"$&{name}" for name, _, _ in OUTPUT_DEVICES))

    def run(sources, lets, tag):
        block = [f"alter @{source}[acmag] = 1" for source in sources]
        block += [f"ac {SWEEP}"] + [f"let {let}" for let in lets]
        block += [f"wrdata {tag}_{state}.data {' '.join(let.split(' =')[0] for let in lets)}"]
        block += [f"alter @{source}[acmag] = 0" for source in sources]
        return block

    lines += run(["vbreakp", "vbreakn"], ["tv = -(v(inp) - v(inn))/(v(ginp) - v(ginn))"], "tia_tv")
    lines += run(["ibreakp", "ibreakn"],
                 ["ti = (i(vbreakp) - i(vbreakn))/(2 - i(vbreakp) + i(vbreakn))"], "tia_ti")
    lines += run(["vbreakc"], ["tv = -v(cmo)/v(gcmo)"], "cmfb_tv")
    lines += run(["ibreakc"], ["ti = i(vbreakc)/(1 - i(vbreakc))"], "cmfb_ti")
    lines += run(["vbreaks"], ["tv = -v(sg)/v(gsg)"], "shift_tv")
    lines += run(["ibreaks"], ["ti = i(vbreaks)/(1 - i(vbreaks))"], "shift_ti")
    if state == "peak":
        lines += [
            "alter @iprobep[acmag] = 1",
            "alter @iproben[acmag] = 1",
            f"ac lin 1 {ZIN_HZ:g} {ZIN_HZ:g}",
            "let zin = v(inp)/(1 + i(vsensep))",
            "wrdata zin_peak.data zin",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RESULTS

def read_complex(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if table.shape[1] != 3 or table.shape[0] == 0:
        raise MeasureError(f"{path}: expected frequency, real and imaginary columns")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def echoed(log, name):
    match = re.search(rf"^{name} = (.*)$", log, re.MULTILINE)
    if not match:
        raise MeasureError(f"{name} missing from the log")
    try:
        return [float(value) for value in match.group(1).split()]
    except ValueError as error:
        raise MeasureError(f"{name}: {match.group(1)}") from error


def simulate(deck, path, directory):
    with open(os.path.join(directory, path), "w") as stream:
        stream.write(deck)

    # ngspice's notes on stderr would otherwise land inside echoed lines of stdout.
    log_path = os.path.join(directory, path.replace(".sp", ".log"))
    error_path = os.path.join(directory, path.replace(".sp", ".err"))
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        result = subprocess.run(["ngspice", "-b", path], cwd=directory, stdout=log, stderr=errors)
    with open(log_path) as stream:
        log = stream.read()
    with open(error_path) as stream:
        log += "\n" + stream.read()
    if result.returncode != 0 or re.search(r"^Error|stepping failed|Transient op|Warning: .*fail",
                                           log, re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"{path} failed, see {log_path} and {error_path}")
    return log


def stepped(log):
    return len(re.findall(r"^Note: Starting .*stepping", log, re.MULTILINE))


def calibrated_code(log):
    """The search's result: the highest code at which RD stays above VRD (a weak replica)."""
    for code in range(32):
        vrd, rd = echoed(log, f"replica_margin_{code}")
        if rd < vrd:
            if code == 0:
                raise MeasureError("the replica sinks its target current at code 0")
            return code - 1
    raise MeasureError("the replica never sinks its target current")


def main():
    directory = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    with open(netlist_path) as stream:
        netlist = stream.read()

    cell, moved = break_gates(subcircuit(netlist, "tia"),
                              {"INP": "GINP", "INN": "GINN", "CMO": "GCMO", "SG": "GSG"},
                              "tia_break")
    with open(os.path.join(directory, "tia_break.spice"), "w") as stream:
        stream.write(cell + "\n")
    if moved["INP"] != 1 or moved["INN"] != 1:
        raise MeasureError("the input pair must be one device a side")

    log = simulate(code_deck(header, netlist_path), "code.sp", directory)
    steps = stepped(log)
    code = calibrated_code(log)
    print(f"cal_code = {code}")

    worst = {loop: [] for loop in LOOPS}
    for state in STATES:
        log = simulate(state_deck(state, 0 if state == "off" else code, header, netlist_path,
                                  "tia_break.spice"),
                       f"{state}.sp", directory)
        steps += stepped(log)
        for loop in LOOPS:
            freq, tv = read_complex(os.path.join(directory, f"{loop}_tv_{state}.data"))
            freq_i, ti = read_complex(os.path.join(directory, f"{loop}_ti_{state}.data"))
            if not np.allclose(freq, freq_i):
                raise MeasureError(f"{loop} at {state}: sweeps differ")
            margin, crossing = phase_margin(freq, loop_gain(tv, ti))
            print(f"{loop}_pm_{state}_deg = {margin:.2f}")
            print(f"{loop}_fu_{state}_mhz = {crossing / 1e6:.2f}")
            worst[loop].append(margin)
        if state == "peak":
            _, zin = read_complex(os.path.join(directory, "zin_peak.data"))
            vdd, current = echoed(log, "supply")
            tail, drain_n, drain_p = echoed(log, "pair")
            tail_vdsat, *pair_vdsat = (abs(value) for value in echoed(log, "vdsat"))
            print(f"tia_zin_ohm = {abs(zin[0]):.2f}")
            print(f"tia_power_mw = {-1000 * current * vdd:.3f}")
            print(f"tail_headroom_v = {vdd - tail - tail_vdsat:.3f}")
            print(f"pair_headroom_v = {tail - max(drain_n, drain_p) - max(pair_vdsat):.3f}")
            currents = dict(zip((name for name, _, _ in OUTPUT_DEVICES),
                                (abs(value) for value in echoed(log, "output_currents"))))
            for name in ("out", "source", "shift", "pull"):
                print(f"tia_{name}_ma = {1000 * min(currents[name + '_p'], currents[name + '_n']):.3f}")
            print(f"tia_out_share = {min(currents['out_' + side] / currents['source_' + side] for side in 'pn'):.3f}")

    print(f"op_stepped = {steps}")
    for loop in LOOPS:
        print(f"{loop}_pm_deg = {min(worst[loop]):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"stab: {error}", file=sys.stderr)
        sys.exit(1)
