#!/usr/bin/env python3
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
failures = 0


def check(ok, name, detail=""):
    global failures
    print(("ok   " if ok else "FAIL ") + name + (f": {detail}" if detail and not ok else ""))
    failures += 0 if ok else 1


def write(top, path, text):
    path = top / path
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def tree():
    top = pathlib.Path(tempfile.mkdtemp()) / "demo"
    write(top, "report.json", "{}")
    write(top, "spec/loop/typical/command.log", "loop: cpu 3.0 s after the fit deck\ncpu_s = 12.5\n")
    write(top, "spec/vc/slow/run.log", "Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 1.5\n")
    write(top, "faults/half_pump/run/spec/model/fast/command.log", "cpu_s = 100\n")
    write(top, "spec/flow/typical/command.log", "cpu_s = 20\n")
    write(top, "spec/flow/typical/orfs/logs/2_place.log", "a tool's own log\n")
    return top


def run(top):
    result = subprocess.run([sys.executable, str(ROOT / "tools/bench_cpu.py"), str(top / "report.json")],
                            capture_output=True, text=True)
    return result.returncode, result.stdout


# KNOWN ANSWER: a command bench, a deck's two analyses, a fault's rerun
code, out = run(tree())
check(code == 0, "known tree passes", out)
total = [line for line in out.splitlines() if line.startswith("total")]
check(total and abs(float(total[0].split()[-1]) - 135.5) < 1e-6, "total of 12.5, 1.5 + 1.5, 20 and 100", out)
check("untimed" not in out, "a tool's logs inside a run folder are that run's", out)
check("fault half_pump" in out, "the fault's rerun is named", out)

# UNTIMED AND MISSING
top = tree()
write(top, "spec/stray/typical/tool.log", "no cpu here\n")
code, out = run(top)
check(code != 0 and "stray/typical" in out, "a log folder outside every run fails", out)

top = tree()
write(top, "spec/loop/typical/command.log", "loop: cpu 3.0 s after the fit deck\n")
code, out = run(top)
check(code != 0 and "untimed" in out, "a run with no cpu_s fails", out)

top = tree()
write(top, "faults/half_pump/run/spec/model/fast/command.log", "cpu_s = lots\n")
check(run(top)[0] != 0, "a garbled cpu_s fails")

top = pathlib.Path(tempfile.mkdtemp()) / "empty"
write(top, "report.json", "{}")
check(run(top)[0] != 0, "no spec folder fails")

print(f"failures = {failures}")
sys.exit(1 if failures else 0)
