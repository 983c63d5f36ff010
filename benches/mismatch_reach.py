import os
import re
import subprocess
import sys

BLOCKS = ["rf_match", "core", "core_caps", "lo_buffer", "bias_dac", "comparator", "tia", "vref"]

# Devices whose draw decides a locked mismatch row, by block and instance path. In the drawn
# core the extracted netlist renames its devices, so there it is enough that the block has
# at least this many devices, each with its own draw.
MATTER = {
    "core": 7,
    "comparator": ["xm1", "xm2"],
    "tia": ["xm10", "xm11"],
}
STRINGS = ["vref", "bias_dac"]
PAIRS = [
    ("switch", "xcore.xm1", "xcore.xm2"),
    ("comparator", "xcomparator.xm1", "xcomparator.xm2"),
    ("tia", "xtia.xm10", "xtia.xm11"),
]

# The kit's model subcircuits and the instance parameter that carries each sample
DRAWS = {
    "sg13_lv_nmos": ("nsg13_lv_nmos", "delvto"),
    "sg13_lv_pmos": ("nsg13_lv_pmos", "delvto"),
    "rppd": ("nr1", "nsmm_rsh"),
    "rsil": ("nr1", "nsmm_rsh"),
}
# A resistor's sample is a number of standard deviations about 1
CENTRED_ON_ONE = ("rppd", "rsil")


class ReachError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r";| \$ ", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    cells, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            cells[name] = []
        elif keyword == ".ends":
            name = None
        elif name and keyword[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            cells[name].append((keyword, positional[-1].lower(), parameters))
    return cells


def devices(cells, cell, path):
    """Leaf devices under one instance path: (path, model, multiplier)."""
    found = []
    for instance, master, parameters in cells.get(cell, []):
        here = f"{path}.{instance}"
        multiplier = parameters.get("m", "1")
        if master in DRAWS:
            found.append((here, master, multiplier))
        elif master in cells:
            found += [(leaf, model, multiplier if multiplier != "1" else inner)
                      for leaf, model, inner in devices(cells, master, here)]
    return found


def deck(header, netlist, cells):
    lines = ["odimix mismatch_reach: each device's sample, read without an analysis",
             f".include {header}", f".include {netlist}"]
    for block in BLOCKS:
        ports = " ".join(f"{block}_{port}" for port in range(port_count(netlist, block)))
        lines.append(f"x{block} {ports} {block}")
    lines.append(".control")
    for block in BLOCKS:
        for path, model, _ in devices(cells, block, f"x{block}"):
            device, parameter = DRAWS[model]
            lines.append(f"print @n.{path}.{device}[{parameter}]")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def port_count(netlist, block):
    with open(netlist) as stream:
        for line in logical_lines(stream.read()):
            words = line.split()
            if words[0].lower() == ".subckt" and words[1].lower() == block:
                return len([word for word in words[2:] if "=" not in word])
    raise ReachError(f"subcircuit {block} not in the netlist")


def main():
    directory = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(netlist) as stream:
        cells = subcircuits(stream.read())

    path = os.path.join(directory, "reach.sp")
    with open(path, "w") as stream:
        stream.write(deck(header, netlist, cells))
    log_path = os.path.join(directory, "reach.log")
    error_path = os.path.join(directory, "reach.err")
    with open(log_path, "w") as log, open(error_path, "w") as error_log:
        subprocess.run(["ngspice", "-b", "reach.sp"], cwd=directory, stdout=log, stderr=error_log)
    with open(log_path) as stream:
        log = stream.read()
    with open(error_path) as stream:
        complaints = stream.read()

    # Batch mode with no analysis ends on this one error, which is expected here.
    errors = [line for line in (log + complaints).splitlines() if re.match(r"\s*Error", line)
              and "incomplete or empty netlist" not in line]
    if errors:
        raise ReachError(f"{errors[0].strip()}, see {log_path}")
    draws = {match.group(1): float(match.group(2)) for match in
             re.finditer(r"^@n\.(\S+)\.n\w+\[\w+\] = (\S+)", log, re.MULTILINE)}

    unreached = []
    counted = 0
    for block in BLOCKS:
        for device, model, multiplier in devices(cells, block, f"x{block}"):
            counted += 1
            nominal = 1.0 if model in CENTRED_ON_ONE else 0.0
            if device not in draws:
                unreached.append(f"{device}: no sample read")
            elif draws[device] == nominal:
                unreached.append(f"{device}: sample at its nominal value")
            elif multiplier != "1":
                unreached.append(f"{device}: m={multiplier} shares one sample")
    values = sorted(draws.values())
    shared = sum(1 for a, b in zip(values, values[1:]) if a == b)
    if shared:
        unreached.append(f"{shared} samples equal to another device's")

    for block, required in MATTER.items():
        found = [device for device, _, _ in devices(cells, block, f"x{block}")]
        if isinstance(required, int):
            if len(found) < required:
                unreached.append(f"{block}: {len(found)} devices, at least {required} expected")
        else:
            for name in required:
                if f"x{block}.{name}" not in found:
                    unreached.append(f"{block}: {name} missing")
    for block in STRINGS:
        if not any(model == "rppd" for _, model, _ in devices(cells, block, f"x{block}")):
            unreached.append(f"{block}: no poly resistor found")

    # The pairs' threshold offsets show that the samples act, and differ by seed.
    for label, first, second in PAIRS:
        try:
            offset = 1000 * (draws[first] - draws[second])
        except KeyError:
            continue
        print(f"{label}_delvto_mv = {offset:.3f}")

    for line in unreached:
        print(f"unreached: {line}")
    print(f"mismatch_devices = {counted}")
    print(f"mismatch_unreached = {len(unreached)}")


if __name__ == "__main__":
    try:
        main()
    except (ReachError, OSError, KeyError) as error:
        print(f"mismatch_reach: {error}", file=sys.stderr)
        sys.exit(1)
