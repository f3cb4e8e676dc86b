#!/usr/bin/env python3
"""CPU time of the sign-off benches, and the wall time of each bench's longest run, sampled once a
second from /proc while sign-off runs.

Sign-off runs each bench in a folder of its own (CONFIG/spec/BENCH/CORNER), so a process's working
folder names its bench and its run. The last second of a process before it exits is not seen, and a
run's wall time is taken from the first to the last second in which any of its processes was seen.
"""
import os
import signal
import sys
import time

TICKS = os.sysconf("SC_CLK_TCK")
HEADER = "pid start ticks first last folder"


def bench_of(folder):
    """'golvane/spec/loop/tt' -> 'golvane loop'; other folders keep their first two names."""
    parts = [part for part in folder.split("/") if part]
    if len(parts) >= 3 and parts[1] == "spec":
        return parts[0] + " " + parts[2]
    if len(parts) >= 2:
        return parts[0] + " " + parts[1]
    raise ValueError("no bench in folder '%s'" % folder)


def sample(root, seen, now):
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
        first = seen.get((entry, start), (0, "", now))[2]
        seen[(entry, start)] = (ticks, folder[len(root) + 1:], first, now)


def write(seen, out):
    with open(out + ".new", "w") as table:
        table.write(HEADER + "\n")
        for (pid, start), (ticks, folder, first, last) in sorted(seen.items()):
            table.write("%s %s %d %d %d %s\n" % (pid, start, ticks, first, last, folder))
    os.replace(out + ".new", out)


def watch(root, out):
    root = os.path.abspath(root)
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    passes = 0
    while not stop:
        sample(root, seen, int(time.time()))
        passes += 1
        if passes % 10 == 0:
            write(seen, out)
        time.sleep(1)
    write(seen, out)


def report(out):
    totals = {}
    spans = {}
    with open(out) as table:
        lines = table.read().splitlines()
    if not lines or lines[0] != HEADER:
        raise ValueError("%s has no sample table" % out)
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(" ", 5)
        if len(fields) != 6 or not all(field.isdigit() for field in fields[:5]) or int(fields[4]) < int(fields[3]):
            raise ValueError("%s:%d: unreadable sample '%s'" % (out, number, line))
        bench = bench_of(fields[5])
        totals[bench] = totals.get(bench, 0) + int(fields[2])
        first, last = spans.get(fields[5], (int(fields[3]), int(fields[4])))
        spans[fields[5]] = (min(first, int(fields[3])), max(last, int(fields[4])))
    if not totals:
        raise ValueError("%s holds no process of a bench" % out)
    longest = {}
    for folder, (first, last) in spans.items():
        bench = bench_of(folder)
        longest[bench] = max(longest.get(bench, 0), last - first)
    print("%-28s %11s %11s %13s" % ("bench", "CPU min", "CPU s", "longest run"))
    for bench, ticks in sorted(totals.items(), key=lambda item: (-item[1], item[0])):
        print("%-28s %7.1f min %9.1f s %7.1f wall min" % (bench, ticks / TICKS / 60, ticks / TICKS, longest[bench] / 60))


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
