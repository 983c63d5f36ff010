import os
import sys
from pathlib import Path


def main(argv):
    folder = Path(argv[1]) / "spec"
    if not folder.is_dir():
        print(f"bench_times: no run folder {folder}", file=sys.stderr)
        return 1
    totals = {}
    for command in sorted(folder.glob("*/*/*.log.cmd")):
        if command.name == "post.log.cmd":
            continue
        log = command.with_suffix("")
        if not log.exists():
            continue
        seconds = log.stat().st_mtime - command.stat().st_mtime
        bench, point = command.parts[-3], command.parts[-2]
        totals.setdefault(bench, []).append(seconds)
        print(f"{bench:12s} {point:40s} {seconds:7.1f} s")
    for bench, times in totals.items():
        print(f"{bench:12s} {len(times)} runs, longest {max(times):.1f} s, sum {sum(times):.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
