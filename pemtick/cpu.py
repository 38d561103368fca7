"""CPU time of a simulator run, read from /proc, and the table of every run's CPU after a signoff run."""

import re
import sys
from pathlib import Path

TICKS_PER_SECOND = 100
FIGURE = re.compile(r"^cpu_minutes = ([0-9.]+)\s*$", re.MULTILINE)


def process_times(pid, proc="/proc"):
    """Name, parent and CPU seconds (user plus system) of one process."""
    text = (Path(proc) / str(pid) / "stat").read_text()
    try:
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        return name, int(fields[1]), (int(fields[11]) + int(fields[12])) / TICKS_PER_SECOND
    except (ValueError, IndexError):
        raise ValueError(f"unreadable stat line for process {pid}: {text[:80]!r}") from None


def ancestor_cpu_seconds(start_pid, name="ngspice", proc="/proc"):
    """CPU seconds of the nearest ancestor called name, so that a deck's shell command can time its simulator."""
    pid = start_pid
    while pid > 1:
        found, parent, seconds = process_times(pid, proc)
        if found == name:
            return seconds
        pid = parent
    raise LookupError(f"no {name} process above {start_pid}")


def run_table(folder):
    """(bench, corner or sample, CPU minutes) for every run log under a signoff output folder."""
    rows = []
    for log in sorted(Path(folder).glob("spec/*/**/*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        found = FIGURE.findall(log.read_text(errors="replace"))
        where = log.parent.relative_to(Path(folder) / "spec")
        bench, _, place = str(where).partition("/")
        rows.append((bench, place, float(found[-1]) if found else None))
    if not rows:
        raise LookupError(f"no run logs under {folder}/spec")
    return rows


def print_table(folder):
    rows = run_table(folder)
    missing = [f"{bench} {place}" for bench, place, minutes in rows if minutes is None]
    print(f"{'bench':<12} {'run':<16} {'CPU minutes':>11}")
    for bench, place, minutes in rows:
        print(f"{bench:<12} {place:<16} {'not printed' if minutes is None else f'{minutes:.2f}':>11}")
    print(f"{'all runs':<29} {sum(m for _, _, m in rows if m is not None):>11.2f}")
    # A run that stopped before its CPU line is already a failed check in signoff's verdict
    if missing:
        print("runs that printed no CPU time: " + ", ".join(missing))
    return 0


if __name__ == "__main__":
    import os

    if sys.argv[1:2] == ["--deck"]:
        print(f"cpu_minutes = {ancestor_cpu_seconds(os.getppid()) / 60:.3f}")
    elif len(sys.argv) == 2:
        sys.exit(print_table(sys.argv[1]))
    else:
        sys.exit("usage: python3 -m pemtick.cpu --deck | FOLDER")
