#!/usr/bin/env python3
# ==============================================================================
# ci_cost.py                 Each bench's share of a signoff run's time
# ==============================================================================
# ci_cost.py SIGNOFF_DIR CPU_S: every run folder under SIGNOFF_DIR (build/signoff after a
# whole signoff run, timestamps kept) with its run.log.cmd (written as the run starts) and
# run.log (written at its end), and each command bench's folder (its files' first to last
# mtime); a fault counts whole. Each bench's summed run time, and its share of CPU_S, the CI
# run's user plus sys seconds, in core-minutes. A run's time is its wall time with one
# thread; the build, DRC, LVS, extraction and tests have no folder here and share out too.
import collections
import os
import sys


def span(folder):
    """Oldest to newest file mtime in a folder, for a command bench with no run.log.cmd."""
    times = [os.path.getmtime(os.path.join(d, f)) for d, _, fs in os.walk(folder) for f in fs]
    return max(times) - min(times) if times else 0.0


def runs(top):
    out = []
    for folder, dirs, files in os.walk(top):
        parts = os.path.relpath(folder, top).split(os.sep)
        if len(parts) >= 4 and parts[1] == "faults" and parts[3] == "run":
            dirs[:] = []                                  # a fault's own runs count in the fault
            continue
        if "run.log.cmd" in files and "run.log" in files:
            t = os.path.getmtime(os.path.join(folder, "run.log")) - \
                os.path.getmtime(os.path.join(folder, "run.log.cmd"))
        elif len(parts) == 4 and parts[1] == "spec":
            t = span(folder)                              # a command bench's folder
        else:
            continue
        kind = parts[1] if len(parts) > 1 else "?"
        bench = parts[2] if len(parts) > 2 else "?"
        name = f"{parts[0]}: fault {bench}" if kind == "faults" else f"{parts[0]}: {bench}"
        out.append((name, max(t, 0.0)))
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: ci_cost.py SIGNOFF_DIR CPU_S", file=sys.stderr)
        return 2
    found = runs(argv[0])
    if not found:
        print(f"ci_cost: no run folders under {argv[0]}", file=sys.stderr)
        return 1
    cpu = float(argv[1])
    by = collections.defaultdict(list)
    for name, t in found:
        by[name].append(t)
    total = sum(t for _, t in found)
    print("| bench | runs | run time (s) | share | core-minutes |")
    print("|---|---|---|---|---|")
    for name, ts in sorted(by.items(), key=lambda kv: -sum(kv[1])):
        s = sum(ts)
        print(f"| {name} | {len(ts)} | {s:.0f} | {s / total * 100:.1f}% | {cpu * s / total / 60:.1f} |")
    print(f"| all runs | {len(found)} | {total:.0f} | 100% | {cpu / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
