"""CPU time of a process and of every process that it waited for, and a wrapper that prints it for a command."""

import resource
import subprocess
import sys


def cpu_seconds():
    """User and system time of this process and of every child that it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: python3 -m autonul.cputime COMMAND [ARGUMENT ...]")
    try:
        result = subprocess.run(sys.argv[1:])
    except OSError as error:
        sys.exit(f"cputime: cannot run {sys.argv[1]}: {error.strerror}")
    print(f"cpu_s = {cpu_seconds():.3f}")
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
