"""The trim search through the stock OpenROAD flow on sky130hd, then timed one corner at a time."""

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "rtl" / "trim_search.sdc"
DESIGN = "trim_search"
PLATFORM = "sky130hd"
NUM_CORES = 2
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
# a slack beyond a microsecond means that no path was timed
SLACK_LIMIT = 1e-6


class FlowError(RuntimeError):
    pass


def corner_script(odb, liberty, rules):
    return f"""set sta_recovery_removal_checks_enabled 1
read_db {odb}
read_liberty {liberty}
read_sdc {SDC}
extract_parasitics -ext_model_file {rules}
set_propagated_clock [all_clocks]
puts "@check_setup begin"
check_setup -verbose
puts "@check_setup end"
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts "@setup [sta::worst_slack_cmd max]"
puts "@hold [sta::worst_slack_cmd min]"
puts "@electrical [sta::max_slew_violation_count] [sta::max_capacitance_violation_count]"
check_antennas
puts "@end"
"""


def route_violations(log_text, report_text):
    """Detailed-route violations: the router's last count, or the report's entries if it lists more."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("the detailed-route log gives no count of violations")
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    return max(int(counts[-1]), listed)


def corner_figures(text):
    """Figures of one corner's session: check_setup lines, warnings, slacks in ns, slew and load and antenna counts."""
    if re.search(r"^\s*(\[ERROR|Error)", text, re.MULTILINE):
        raise FlowError("the timing session reported an error")
    if "@end" not in text:
        raise FlowError("the timing session stopped early")
    block = re.search(r"^@check_setup begin$(.*?)^@check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise FlowError("no check_setup output")
    problems = [line for line in block.group(1).splitlines() if line.strip()]
    outside = text[:block.start()] + text[block.end():]
    warnings = [line for line in outside.splitlines() if re.match(r"\s*(\[WARNING|Warning)", line)]

    figures = {"check_setup": len(problems) + len(warnings)}
    for name in ("setup", "hold"):
        found = re.findall(rf"^@{name} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"no {name} slack")
        try:
            slack = float(found[0])
        except ValueError:
            raise FlowError(f"{name} slack '{found[0]}' is not a number") from None
        if not abs(slack) < SLACK_LIMIT:
            raise FlowError(f"{name} slack {slack:g} s: no path timed")
        figures[name] = slack * 1e9
    electrical = re.findall(r"^@electrical (\d+) (\d+)$", text, re.MULTILINE)
    if len(electrical) != 1:
        raise FlowError("no electrical counts")
    figures["electrical"] = sum(int(count) for count in electrical[0])
    antennas = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    if not antennas:
        raise FlowError("no antenna count")
    figures["antenna"] = int(antennas[-1])
    return figures


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME unset or without its Makefile")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={NUM_CORES}"]
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see {work / 'make.log'}")
    return pathlib.Path(flow_home)


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def run():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or "")
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise FlowError("not run by signoff: SIGNOFF_DIR unset or missing")
    kit = pathlib.Path(os.environ.get("PDK_ROOT") or "") / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    if not os.environ.get("PDK_ROOT") or not kit.is_dir():
        raise FlowError("PDK_ROOT unset or without the sky130_fd_sc_hd Liberty")

    work = folder / "flow"
    flow_home = run_flow(work)
    results = work / "results" / PLATFORM / DESIGN / "base"
    odb = results / "6_final.odb"
    read(odb)
    drc = route_violations(read(work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"),
                           read(work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"))
    rules = flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"
    read(rules)

    corners = {}
    for corner, liberty in CORNERS.items():
        if not (kit / liberty).is_file():
            raise FlowError(f"{kit / liberty} is missing")
        script = folder / f"timing_{corner}.tcl"
        script.write_text(corner_script(odb, kit / liberty, rules))
        result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=folder, capture_output=True,
                                text=True)
        text = result.stdout + result.stderr
        (folder / f"timing_{corner}.log").write_text(text)
        if result.returncode != 0:
            raise FlowError(f"openroad exited with {result.returncode} at the {corner} corner")
        corners[corner] = corner_figures(text)

    antenna = max(figures["antenna"] for figures in corners.values())
    check_setup = sum(figures["check_setup"] for figures in corners.values())
    electrical = sum(figures["electrical"] for figures in corners.values())
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"check_setup_problems = {check_setup}")
    print(f"electrical_violations = {electrical}")
    print(f"violations = {drc + antenna + check_setup + electrical}")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold']:.4f}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}", flush=True)


def main():
    try:
        run()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
