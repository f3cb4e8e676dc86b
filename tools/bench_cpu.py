#!/usr/bin/env python3
"""CPU time of the sign-off benches, sampled once a second from /proc while sign-off runs.

Sign-off runs each bench in a folder of its own (CONFIG/spec/BENCH/CORNER), so a process's working
folder names its bench. The last second of a process before it exits is not seen.
"""
import os
import signal
import sys
import time

TICKS = os.sysconf("SC_CLK_TCK")


def bench_of(folder):
    """'golvane/spec/loop/tt' -> 'golvane loop'; other folders keep their first two names."""
    parts = [part for part in folder.split("/") if part]
    if len(parts) >= 3 and parts[1] == "spec":
        return parts[0] + " " + parts[2]
    if len(parts) >= 2:
        return parts[0] + " " + parts[1]
    raise ValueError("no bench in folder '%s'" % folder)


def sample(root, seen):
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            folder = os.readlink("/proc/%s/cwd" % entry)
            with open("/proc/%s/stat" % entry) as stat:
                fields = stat.read().rsplit(")", 1)[1].split()
        except OSError:
            continue
        if not folder.startswith(root + "/"):
            continue
        # fields after the command name: state is fields[0], utime and stime are stat fields 14 and 15
        ticks = int(fields[11]) + int(fields[12])
        start = fields[19]
        seen[(entry, start)] = (ticks, folder[len(root) + 1:])


def write(seen, out):
    with open(out + ".new", "w") as table:
        table.write("pid start ticks folder\n")
        for (pid, start), (ticks, folder) in sorted(seen.items()):
            table.write("%s %s %d %s\n" % (pid, start, ticks, folder))
    os.replace(out + ".new", out)


def watch(root, out):
    root = os.path.abspath(root)
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    passes = 0
    while not stop:
        sample(root, seen)
        passes += 1
        if passes % 10 == 0:
            write(seen, out)
        time.sleep(1)
    write(seen, out)


def report(out):
    totals = {}
    with open(out) as table:
        lines = table.read().splitlines()
    if not lines or lines[0] != "pid start ticks folder":
        raise ValueError("%s has no sample table" % out)
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(" ", 3)
        if len(fields) != 4 or not fields[0].isdigit() or not fields[2].isdigit():
            raise ValueError("%s:%d: unreadable sample '%s'" % (out, number, line))
        bench = bench_of(fields[3])
        totals[bench] = totals.get(bench, 0) + int(fields[2])
    if not totals:
        raise ValueError("%s holds no process of a bench" % out)
    for bench, ticks in sorted(totals.items(), key=lambda item: (-item[1], item[0])):
        print("%-28s %7.1f min %9.1f s" % (bench, ticks / TICKS / 60, ticks / TICKS))


def main(args):
    try:
        if len(args) == 3 and args[0] == "watch":
            watch(args[1], args[2])
        elif len(args) == 2 and args[0] == "report":
            report(args[1])
        else:
            print("usage: bench_cpu.py watch ROOT OUT | report OUT", file=sys.stderr)
            return 2
    except (OSError, ValueError) as error:
        print("bench_cpu: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
