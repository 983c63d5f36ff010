import resource
import subprocess
import sys


def main(argv):
    if not argv:
        print("cpu_time: no command", file=sys.stderr)
        return 2
    status = subprocess.run(argv).returncode

    # Every run is a waited-for descendant, so its time is in the children's usage.
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = usage.ru_utime + usage.ru_stime
    print()
    print(f"== CPU time of '{' '.join(argv)}': {seconds:.0f} s "
          f"(user {usage.ru_utime:.0f} s, system {usage.ru_stime:.0f} s), "
          f"{seconds / 8:.0f} s over 8 cores, {seconds / 2:.0f} s over 2")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
