"""Run a command and print the CPU time of it and every process that it waited for."""

import resource
import subprocess
import sys


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: python3 -m autonul.cputime COMMAND [ARGUMENT ...]")
    try:
        result = subprocess.run(sys.argv[1:])
    except OSError as error:
        sys.exit(f"cputime: cannot run {sys.argv[1]}: {error.strerror}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
