import argparse
import subprocess
import sys

from datasheet import DatasheetError, values_of

CORNERS = ["tt", "slow", "fast", "slow_cold"]
POWERS_DBM = [-8, -6, -4, -2, 0, 3]
REFERENCE_DBM = 0
WINDOW_DB = 1.0


def gains(folder):
    """Gain at each corner and LO power from the run's own table; a failed point is absent."""
    found = {}
    for where, value in values_of(folder).get("gain", []):
        corner, *words = where.split()
        power = float(dict(word.partition("=")[::2] for word in words)["plo_dbm"])
        found[(corner, power)] = value
    return found


def power_range(curve):
    """The LO powers next to the reference over which the gain stays within the window of its value there."""
    reference = curve.get(REFERENCE_DBM)
    if reference is None:
        return None
    inside = [REFERENCE_DBM]
    for step in (-1, 1):
        index = POWERS_DBM.index(REFERENCE_DBM) + step
        while 0 <= index < len(POWERS_DBM):
            gain = curve.get(POWERS_DBM[index])
            if gain is None or abs(gain - reference) > WINDOW_DB:
                break
            inside.append(POWERS_DBM[index])
            index += step
    return min(inside), max(inside)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="the run named beside the table")
    parser.add_argument("--out", default="build/signoff/lo_range")
    parser.add_argument("--document", default="doc/lo_range.md")
    parser.add_argument("-j", default="8")
    parser.add_argument("--status", type=int, help="write the table from the runs already in --out, "
                        "with the exit status that their signoff sim gave")
    args = parser.parse_args()

    sweep = ",".join(f"{power:g}" for power in POWERS_DBM)
    command = ["signoff", "sim", "signoff/odimix.toml", "chain", "--corner", ",".join(CORNERS),
               "--at", f"plo_dbm={sweep}", "--samples", "0", "-j", args.j, "--out", args.out]
    status = args.status if args.status is not None else subprocess.run(command).returncode
    found = gains(args.out)

    lines = [
        "# Gain over LO input power",
        "",
        f"Conversion gain of the chain bench at each corner and LO power ({args.run}, `make lo-range`).",
        f"The range is the span of LO powers around {REFERENCE_DBM} dBm over which the gain stays within "
        f"{WINDOW_DB:g} dB of its value at {REFERENCE_DBM} dBm, on the grid below.",
        "A range that reaches an end of the grid may extend beyond it. A blank cell is a run that",
        "failed or printed no gain. `signoff sim` exits with 1 when any row of the chain bench misses at",
        "a point of the sweep, also a row that the specification sets at tt alone (power), which the",
        "sweep runs at every corner.",
        "",
        "| corner | " + " | ".join(f"{power:+d} dBm" for power in POWERS_DBM) + " | range |",
        "|---" * (len(POWERS_DBM) + 2) + "|",
    ]
    for corner in CORNERS:
        curve = {power: found.get((corner, float(power))) for power in POWERS_DBM}
        cells = [f"{curve[power]:.2f}" if curve[power] is not None else "" for power in POWERS_DBM]
        span = power_range(curve)
        text = "no gain at the reference" if span is None else f"{span[0]:+d} to {span[1]:+d} dBm"
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {text} |")
    lines += ["", f"`signoff sim` exited with {status}."]
    with open(args.document, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        print(f"lo_range: {error}", file=sys.stderr)
        sys.exit(1)
