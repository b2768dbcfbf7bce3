#!/usr/bin/env python3
"""CPU time by bench during a CI run, read from /proc while the run goes on.

    python3 doc/ci_time.py record FILE    poll the processes below the caller once a second until
                                          stopped (SIGTERM), keeping each one's CPU time and its
                                          bench in FILE
    python3 doc/ci_time.py table FILE     print the Markdown table of CPU-minutes by bench

Each process is put to a bench from its run folder: signoff starts every run in a folder
.../CONFIG/spec/BENCH/RUN, and hands a command bench its folder as SIGNOFF_DIR, so the first of
the process's command line, its SIGNOFF_DIR and its working folder that holds such a path names
it (a planted fault's runs lie under .../faults/NAME/ and count for the fault; the main job's
under build/run). A process that names none takes its parent's bench, and the rest (signoff
itself, make, the builds) count as "other". The CPU time is the process's own user and system
time at its last poll, so a process that lives under a second is missed and the last second of
each is lost: the table's total reads a little under the run's user and system time.
"""
import os
import re
import signal
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")
RUN = re.compile(r"/build/(signoff/([^/\s]+)|run)/(?:faults/([^/\s]+)/run/)?spec/([^/\s]+)/")
EXTRA = re.compile(r"/build/signoff/([^/\s]+)/(faults/([^/\s]+)|cells|netlists)/")


def label_of(text):
    found = RUN.search(text)
    if found:
        config, fault, bench = found.group(2), found.group(3), found.group(4)
        if fault:
            return f"fault {fault}"
        if config is None:
            return f"make run: {bench}"
        return bench if config == "stile_clock" else f"{config}: {bench}"
    found = EXTRA.search(text)
    if found:
        if found.group(3):
            return f"fault {found.group(3)}"
        return f"{found.group(1)}: extraction and lvs"
    return None


def read(path):
    try:
        with open(path, "rb") as handle:
            return handle.read().decode(errors="replace")
    except OSError:
        return ""


def snapshot():
    """{(pid, start): (ppid, cpu seconds, own label or None)} for every process now."""
    procs = {}
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        stat = read(f"/proc/{name}/stat")
        if not stat:
            continue
        fields = stat[stat.rfind(")") + 2:].split()
        ppid, utime, stime, start = int(fields[1]), int(fields[11]), int(fields[12]), fields[19]
        texts = [read(f"/proc/{name}/cmdline").replace("\0", " ")]
        env = read(f"/proc/{name}/environ").split("\0")
        texts += [item[len("SIGNOFF_DIR="):] + "/" for item in env if item.startswith("SIGNOFF_DIR=")]
        try:
            texts.append(os.readlink(f"/proc/{name}/cwd") + "/")
        except OSError:
            pass
        own = next((label for label in map(label_of, texts) if label), None)
        procs[int(name)] = (start, ppid, (utime + stime) / TICK, own)
    return procs


def record(path):
    seen = {}           # (pid, start) -> [label, cpu seconds]
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    me, root = os.getpid(), os.getppid()
    while not stop:
        procs = snapshot()
        labels = {}

        def under_root(pid, depth=0):
            while pid in procs and depth < 64:
                if pid == root:
                    return True
                pid, depth = procs[pid][1], depth + 1
            return False

        def label(pid, depth=0):
            if pid in labels:
                return labels[pid]
            entry = procs.get(pid)
            if entry is None or depth > 64:
                return None
            labels[pid] = entry[3] or label(entry[1], depth + 1)
            return labels[pid]

        for pid, (start, _, cpu, _) in procs.items():
            if pid == me or not under_root(pid):
                continue
            key = (pid, start)
            name = label(pid) or (seen.get(key, ["other"])[0])
            seen[key] = [name, cpu]
        with open(path + ".tmp", "w") as handle:
            for (pid, start), (name, cpu) in seen.items():
                handle.write(f"{pid},{start},{cpu:.2f},{name}\n")
        os.replace(path + ".tmp", path)
        time.sleep(1)


def table(path):
    totals = {}
    with open(path) as handle:
        for line in handle:
            pid, start, cpu, name = line.rstrip("\n").split(",", 3)
            count, total = totals.get(name, (set(), 0.0))
            count.add((pid, start))
            totals[name] = (count, total + float(cpu))
    if not totals:
        print(f"ci_time: {path} holds no process", file=sys.stderr)
        return 1
    whole = sum(total for _, total in totals.values())
    print("| bench | CPU-minutes | share |")
    print("|---|---|---|")
    for name, (_, total) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"| {name} | {total / 60:.1f} | {100 * total / whole:.1f}% |")
    print(f"| all processes seen | {whole / 60:.1f} | 100% |")
    return 0


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("record", "table"):
        print("usage: ci_time.py record|table FILE", file=sys.stderr)
        return 2
    if sys.argv[1] == "record":
        record(sys.argv[2])
        return 0
    return table(sys.argv[2])


if __name__ == "__main__":
    sys.exit(main())
