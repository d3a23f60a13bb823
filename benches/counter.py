import os
import re
import subprocess
import sys
from pathlib import Path

import bench

ROOT = Path(__file__).resolve().parent.parent
RUN = Path(os.environ["SIGNOFF_DIR"])

RTL = ROOT / "rtl" / "freq_counter.sv"
MODEL = ROOT / "model" / "scuwa_model.sv"

BENCHES = {
    "counter_tb": ([ROOT / "benches" / "counter_tb.sv", RTL, MODEL], "failures"),
    "counter_reset_tb": ([ROOT / "benches" / "counter_reset_tb.sv", RTL], "unknown_outputs"),
}

TRIM_LINE = re.compile(r"^trimcount code (\d+) count (\d+) window_cycles (\d+) f_clk_hz (\S+)$")


class BenchError(Exception):
    pass


def run(name, command):
    """Runs a command in the run folder, keeps its output in NAME.log, and returns its stdout."""
    done = subprocess.run([str(part) for part in command], cwd=RUN, capture_output=True, text=True)
    (RUN / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise BenchError(f"{name} exited with {done.returncode}, see {name}.log:\n{tail}")
    return done.stdout


def figure(text, name, source):
    """The one 'name = integer' line of a bench's output."""
    values = re.findall(rf"^{name} = (.*)$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"{source}: expected one line '{name} = N', found {len(values)}")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise BenchError(f"{source}: '{name} = {values[0]}' is not a count")
    return int(values[0])


def simulate(top):
    sources, name = BENCHES[top]
    run(f"{top}_compile", ["iverilog", "-g2012", "-Wall", "-o", f"{top}.vvp", "-s", top, *sources])
    text = run(top, ["vvp", "-n", f"{top}.vvp"])
    if not re.search(r"\$finish called", text):
        raise BenchError(f"{top} did not reach its end, see {top}.log")
    return text, figure(text, name, f"{top}.log")


def count_file(text):
    """The bench's counts at codes 6 to 10 as a tester's count file in the run folder."""
    counts = {}
    settings = set()
    for line in text.splitlines():
        match = TRIM_LINE.match(line.strip())
        if match:
            code, count, window, clock = match.groups()
            counts[int(code)] = int(count)
            settings.add((int(window), float(clock)))
    if not counts or len(settings) != 1:
        raise BenchError("counter_tb.log: no trim counts, or counts over different windows or clocks")
    window, clock = settings.pop()
    lines = ["# code  count, measured by benches/counter_tb.sv on the model's TEST_OUT at tt",
             f"window_cycles = {window}", f"f_clk_hz = {clock:g}", ""]
    lines += [f"{code:<4d}{counts[code]}" for code in sorted(counts)]
    path = RUN / "counts.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    text, failures = simulate("counter_tb")
    lines = [line for line in text.splitlines() if line.startswith("check ")]
    for line in lines:
        print(f"# {line}")
    failed = sum(1 for line in lines if line.endswith(" FAIL"))
    passed = sum(1 for line in lines if line.endswith(" PASS"))
    checks = figure(text, "checks", "counter_tb.log")
    if checks == 0 or checks != len(lines) or passed + failed != checks or failed != failures:
        raise BenchError(f"counter_tb.log: {len(lines)} check lines ({passed} passed, {failed} failed) "
                         f"disagree with checks = {checks} and failures = {failures}")

    # the tester's path from the counts to a code
    path = count_file(text)
    trim = run("trim_counts", [sys.executable, ROOT / "scripts" / "trim_counts.py", path.name])
    codes = re.findall(r"^code = (\d+)$", trim, re.M)
    predicted = re.findall(r"^predicted_ghz = (\S+)$", trim, re.M)
    if len(codes) != 1 or len(predicted) != 1:
        raise BenchError("trim_counts.log: no 'code = N' and 'predicted_ghz = X' lines")
    for line in trim.splitlines():
        if line.startswith("code ") and ":" in line:
            print(f"# trim from {path.name}: {line}")
    print(f"# trim from the counter's counts: code {codes[0]}, predicted {predicted[0]} GHz")

    reset_text, unknown = simulate("counter_reset_tb")
    for line in reset_text.splitlines():
        if line.startswith("# "):
            print(f"# reset test: {line[2:]}")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    bench.run(main, "counter", (BenchError, OSError))
