#!/usr/bin/env python3
"""CPU seconds of every bench and corner of a signoff run, from its run folders."""
import pathlib
import re
import sys

COMMAND = re.compile(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", re.M)
DECK = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def seconds(run):
    command = run / "command.log"
    if command.is_file():
        found = COMMAND.findall(command.read_text(errors="replace"))
        return float(found[-1]) if found else None
    deck = run / "run.log"
    if deck.is_file():
        found = DECK.findall(deck.read_text(errors="replace"))
        return sum(float(value) for value in found) if found else None
    return None


def runs(spec):
    """(bench, label, folder) of every run folder under a spec folder."""
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        found = []
        for run in sorted(path for path in bench.rglob("*") if path.is_dir() and any(path.glob("*.log"))):
            # a tool's own logs inside a run folder belong to that run
            if any(parent in found for parent in run.parents):
                continue
            found.append(run)
            yield bench.name, str(run.relative_to(bench)), run


def main(report):
    top = pathlib.Path(report).parent
    spec = top / "spec"
    if not spec.is_dir():
        print(f"bench_cpu: no run folders beside {report}")
        return 1
    # The faults' reruns of their rows' benches count too.
    parts = [("", spec)]
    faults = top / "faults"
    if faults.is_dir():
        parts += [(f"{fault.name}: ", fault / "run" / "spec")
                  for fault in sorted(faults.iterdir()) if (fault / "run" / "spec").is_dir()]
    total = 0.0
    untimed = []
    decks = False
    print(f"{'bench':<16} {'corner':<12} {'cpu_s':>9}")
    for prefix, folder in parts:
        if prefix:
            print(f"fault {prefix[:-2]}")
        for bench, label, run in runs(folder):
            value = seconds(run)
            if value is None:
                untimed.append(f"{prefix}{bench}/{label}")
                print(f"{bench:<16} {label:<12} {'untimed':>9}")
                continue
            total += value
            decks = decks or not (run / "command.log").is_file()
            print(f"{bench:<16} {label:<12} {value:9.1f}")
    print(f"{'total':<29} {total:9.1f}")
    if decks:
        print("deck benches count ngspice's analysis time, which leaves out loading the models")
    if untimed:
        print("bench_cpu: runs that printed no CPU time: " + ", ".join(untimed))
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: bench_cpu.py build/signoff/NAME/report.json")
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
