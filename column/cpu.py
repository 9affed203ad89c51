"""CPU time of a bench's command or post script, for the README's run-time table.

A main() ends with `cpu.report()`, which prints one line, `cpu_seconds = 12.3`: user plus
system time of this process and of every child that it has waited for (ngspice, Icarus, yosys,
OpenROAD). A shell script ends with `exec python3 -m column.cpu COMMAND ...`, which runs COMMAND,
prints the same line and exits with COMMAND's status. The exec keeps the process, so the line
also counts the children that the script ran before it.
"""

import resource
import subprocess
import sys


def seconds():
    """User plus system CPU seconds of this process and of its children that have ended."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def line():
    return f"cpu_seconds = {seconds():.2f}"


def report(stream=None):
    print(line(), file=stream or sys.stdout, flush=True)


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m column.cpu COMMAND [ARG ...]", file=sys.stderr)
        return 2
    sys.stdout.flush()
    try:
        code = subprocess.run(argv[1:]).returncode
    except OSError as error:
        print(f"column.cpu: cannot run {argv[1]}: {error.strerror}", file=sys.stderr)
        return 127
    report()
    # a command ended by a signal: the shell's status for it
    return code if code >= 0 else 128 - code


if __name__ == "__main__":
    sys.exit(main(sys.argv))
