#!/usr/bin/env python3
# ==============================================================================
# ci_cost.py                 Each bench's share of a signoff run's time
# ==============================================================================
# ci_cost.py SIGNOFF_DIR CPU_S: every run folder under SIGNOFF_DIR (build/signoff after a
# whole signoff run) with its run.log.cmd (written as the run starts) and run.log (written
# to its end); each bench's summed run time, and its share of CPU_S, the CI run's user plus
# sys seconds, in core-minutes. A run's time is its wall time with one thread.
import collections
import os
import sys


def runs(top):
    out = []
    for folder, _, files in os.walk(top):
        if "run.log.cmd" in files and "run.log" in files:
            t = os.path.getmtime(os.path.join(folder, "run.log")) - \
                os.path.getmtime(os.path.join(folder, "run.log.cmd"))
            parts = os.path.relpath(folder, top).split(os.sep)
            cfg = parts[0]
            kind = parts[1] if len(parts) > 1 else "?"
            bench = parts[2] if len(parts) > 2 else "?"
            name = f"{cfg}: fault {bench}" if kind == "faults" else f"{cfg}: {bench}"
            if kind not in ("spec", "faults"):
                name = f"{cfg}: {kind}"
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
