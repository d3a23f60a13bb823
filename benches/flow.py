import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import bench

DESIGN = "freq_counter"
PLATFORM = "sky130hd"
RTL = Path("rtl/freq_counter.sv")
FLOW = Path("flow")

# sign-off's extraction at each corner, max RC with the slow cells and min RC with the fast ones
RULES = {"slow": "max", "fast": "min"}


class FlowError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def run_logged(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=env)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")


def existing(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def metrics(path):
    try:
        return json.loads(existing(path).read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"cannot read {path}: {error}")


def metric(values, key, path):
    if key not in values:
        raise FlowError(f"{path} has no {key}")
    return values[key]


def last_count(pattern, text, path):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no line matching '{pattern}' in {path}")
    return int(found[-1])


def flow_variable(make, name):
    output = subprocess.run(make + [f"print-{name}"], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    match = re.search(rf"^{name}: (.+)$", output.stdout, re.MULTILINE)
    if output.returncode != 0 or not match:
        raise FlowError(f"the flow does not give {name}: {output.stderr.strip()}")
    return match.group(1).split()


def drc_count(report):
    text = existing(report).read_text()
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and count == 0:
        raise FlowError(f"cannot read the violations in {report}")
    return count


def corner_timing(corner, libs, odb, sdc, script, run, pdk):
    rules = existing(pdk / "sky130A/libs.tech/openlane" / f"rules.openrcx.sky130A.{RULES[corner]}.calibre")
    env = dict(os.environ,
               COUNTER_LIBS=" ".join(str(lib) for lib in libs),
               COUNTER_ODB=str(odb),
               COUNTER_SDC=str(sdc),
               COUNTER_RULES=str(rules),
               COUNTER_SPEF=str(run / f"{corner}.spef"),
               COUNTER_REPORT=str(run / f"{corner}_paths.rpt"))
    log = run / f"{corner}_sta.log"
    run_logged(["openroad", "-no_init", "-exit", "-threads", "1", str(script)], log, env)

    text = log.read_text(errors="replace")
    figures = {}
    for name in ("constraints_clean", "setup_slack", "hold_slack", "slew_violations",
                 "cap_violations", "registers"):
        match = re.search(rf"^{name} (\S+)$", text, re.MULTILINE)
        if not match:
            raise FlowError(f"no {name} in {log}")
        try:
            figures[name] = float(match.group(1))
        except ValueError:
            raise FlowError(f"cannot read {name} = {match.group(1)} in {log}")

    if figures["constraints_clean"] != 1:
        raise FlowError(f"check_setup finds unclocked or unconstrained paths at {corner}, see {log}")
    for name in ("setup_slack", "hold_slack"):
        if abs(figures[name]) > 1e6:
            raise FlowError(f"no constrained path for {name} at {corner}")
    if figures["registers"] == 0:
        raise FlowError(f"no registers in {odb}")
    return figures


def main():
    run = environment("SIGNOFF_DIR").resolve()
    flow_home = environment("FLOW_HOME")
    pdk = environment("PDK_ROOT")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # design copy
    design = run / "design"
    work = run / "work"
    for folder in (design, work):
        if folder.exists():
            shutil.rmtree(folder)
    shutil.copytree(FLOW, design / "flow")
    (design / "rtl").mkdir(parents=True)
    shutil.copy(RTL, design / "rtl" / RTL.name)
    config = design / "flow" / "config.mk"

    # stock flow
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}"]
    run_logged(make + ["finish"], run / "flow.log")

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    odb = existing(results / "6_final.odb")

    # routed violations
    drc = drc_count(reports / "5_route_drc.rpt")
    route_metrics = metrics(logs / "5_2_route.json")
    drc_metric = metric(route_metrics, "detailedroute__route__drc_errors", logs / "5_2_route.json")
    if drc_metric != drc:
        raise FlowError(f"the route report lists {drc} violations and the route metrics {drc_metric}")
    route_log = existing(logs / "5_2_route.log").read_text(errors="replace")
    antenna_nets = last_count(r"\[INFO ANT-0002\] Found (\d+) net violations", route_log, logs / "5_2_route.log")
    antenna_pins = last_count(r"\[INFO ANT-0001\] Found (\d+) pin violations", route_log, logs / "5_2_route.log")
    existing(reports / "drt_antennas.log")

    # size and the flow's own timing
    final = metrics(logs / "6_report.json")
    final_path = logs / "6_report.json"
    cells = metric(final, "finish__design__instance__count__stdcell", final_path)
    taps = metric(final, "finish__design__instance__count__class:tap_cell", final_path)
    area = metric(final, "finish__design__instance__area__stdcell", final_path)
    core = metric(final, "finish__design__core__area", final_path)
    flow_setup = metric(final, "finish__timing__setup__ws", final_path)
    flow_hold = metric(final, "finish__timing__hold__ws", final_path)

    # sign-off timing, one corner at a time
    sdc = design / "flow" / "constraint.sdc"
    script = design / "flow" / "corner_sta.tcl"
    timing = {}
    for corner in RULES:
        libs = flow_variable(make, f"{corner.upper()}_LIB_FILES")
        timing[corner] = corner_timing(corner, [existing(Path(lib)) for lib in libs],
                                       odb, sdc, script, run, pdk)
        figures = timing[corner]
        print(f"# {corner} ({', '.join(Path(lib).stem for lib in libs)}, {RULES[corner]} RC, 5% derate): "
              f"setup {figures['setup_slack']:.3f} ns, hold {figures['hold_slack']:.3f} ns, "
              f"{figures['slew_violations']:.0f} slew and {figures['cap_violations']:.0f} capacitance violations")

    print(f"# flow's final report over both corners: setup {flow_setup:.3f} ns, hold {flow_hold:.3f} ns")
    print(f"# {cells} cells ({taps} taps), {area:.1f} um2 of cells in {core:.1f} um2 of core, "
          f"{timing['slow']['registers']:.0f} registers")
    print(f"# detailed route {drc} violations, antenna {antenna_nets} nets and {antenna_pins} pins")
    print(f"setup_slack_ns = {min(t['setup_slack'] for t in timing.values()):.4f}")
    print(f"hold_slack_ns = {min(t['hold_slack'] for t in timing.values()):.4f}")
    print(f"violations = {drc + antenna_nets}")


if __name__ == "__main__":
    bench.run(main, "flow", (FlowError, OSError))
