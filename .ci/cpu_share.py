#!/usr/bin/env python3
"""CPU time of each bench in a `signoff run`, for CI's run-time budget
(architecture, section 4, "Run time": CI <= 180 CPU-minutes on any machine).

    python3 .ci/cpu_share.py watch OUT.json     # in the background during `signoff run`
    python3 .ci/cpu_share.py print OUT.json     # the table, after the run

`watch` reads /proc once a second. Every process whose working folder, or
else whose SIGNOFF_DIR (a command bench starts in the project's root, and the
simulators it starts inherit that variable), lies under
build/signoff/<config>/spec/<bench>/ is booked to <bench>: its user + system time at its last
reading. A process that ends between two readings loses what it used after
the last one (at most about one CPU-second a process), so the shares can read
low; the whole of CI's CPU time is measured exactly by .ci/run (bash `times`).
It stops on SIGTERM and writes OUT.json.
"""
import json
import os
import signal
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")


def scan(root, seen):
    for pid in os.listdir("/proc"):
        if not pid.isdigit():
            continue
        try:
            where = os.readlink(f"/proc/{pid}/cwd")
            if not where.startswith(root):
                # a command bench starts in the project's root: its run folder
                # is in its environment, which the simulators it starts inherit
                with open(f"/proc/{pid}/environ", "rb") as f:
                    env = dict(e.split(b"=", 1) for e in f.read().split(b"\0") if b"=" in e)
                where = os.path.abspath(env.get(b"SIGNOFF_DIR", b"").decode())
            with open(f"/proc/{pid}/stat") as f:
                stat = f.read()
        except (OSError, ValueError):
            continue
        if not where.startswith(root + "/"):
            continue
        parts = where[len(root):].strip("/").split("/")
        # build/signoff/<config>/spec/<bench>/...
        if len(parts) < 3 or parts[1] != "spec":
            continue
        bench = parts[2]
        fields = stat.rsplit(")", 1)[1].split()
        cpu = (int(fields[11]) + int(fields[12])) / TICK   # utime, stime
        start = fields[19]                                   # pid + start time: one process
        seen[f"{pid}:{start}"] = (bench, cpu)


def watch(out):
    root = os.path.abspath("build/signoff")
    seen = {}
    stop = {"now": False}
    signal.signal(signal.SIGTERM, lambda *_: stop.update(now=True))
    while not stop["now"]:
        scan(root, seen)
        time.sleep(1.0)
    scan(root, seen)
    share = {}
    for bench, cpu in seen.values():
        share[bench] = share.get(bench, 0.0) + cpu
    with open(out, "w") as f:
        json.dump(share, f, indent=1, sort_keys=True)


def show(out):
    try:
        with open(out) as f:
            share = json.load(f)
    except (OSError, ValueError) as e:
        print(f"cpu_share: no bench shares could be read from {out}: {e}")
        return 1
    total = sum(share.values())
    print(f"{'bench':<12} {'CPU-min':>8} {'share':>6}")
    for bench, cpu in sorted(share.items(), key=lambda kv: -kv[1]):
        print(f"{bench:<12} {cpu / 60:8.1f} {100 * cpu / total if total else 0:5.1f}%")
    print(f"{'benches':<12} {total / 60:8.1f}  (sampled each second; a share can read low, see .ci/cpu_share.py)")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("watch", "print"):
        print(__doc__)
        sys.exit(2)
    if sys.argv[1] == "watch":
        watch(sys.argv[2])
    else:
        sys.exit(show(sys.argv[2]))
