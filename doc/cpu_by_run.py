"""CPU time of a command's processes, summed by signoff run folder, for the README's CPU table.

    python3 doc/cpu_by_run.py TABLE.csv -- COMMAND ...

Every second it reads the CPU time of each process under the current folder from /proc, and files
the process under the run folder named by its SIGNOFF_DIR, or under its working folder. A process
that lives less than a second between two readings is missed, so the sum can fall a little short of
the command's own total.
"""
import csv
import os
import subprocess
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")


def reading(pid, root):
    """(start, folder, cpu seconds) of one process, or None where it is not ours or is gone."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        cwd = os.readlink(f"/proc/{pid}/cwd")
        environ = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
    except OSError:
        return None
    if not cwd.startswith(root):
        return None
    folder = cwd
    for entry in environ:
        if entry.startswith(b"SIGNOFF_DIR="):
            folder = entry.split(b"=", 1)[1].decode()
    cpu = (int(fields[11]) + int(fields[12])) / TICK
    return int(fields[19]), folder, cpu


def main():
    if len(sys.argv) < 4 or sys.argv[2] != "--":
        print(__doc__, file=sys.stderr)
        return 2
    root = os.getcwd()
    command = subprocess.Popen(sys.argv[3:])
    seen = {}
    while command.poll() is None:
        for name in os.listdir("/proc"):
            if name.isdigit():
                found = reading(int(name), root)
                if found:
                    start, folder, cpu = found
                    seen[int(name), start] = (folder, cpu)
        time.sleep(1)

    totals = {}
    for folder, cpu in seen.values():
        totals[folder] = totals.get(folder, 0.0) + cpu
    with open(sys.argv[1], "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["folder", "cpu_seconds"])
        for folder, cpu in sorted(totals.items()):
            writer.writerow([os.path.relpath(folder, root), f"{cpu:.1f}"])
    return command.returncode


if __name__ == "__main__":
    sys.exit(main())
