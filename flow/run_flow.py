#!/usr/bin/env python3

import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
WORK = ROOT / "build" / "flow"
DESIGN = "dectrimxtal_trim"
PLATFORM = "sky130hd"
STAGE_DIRS = ["logs", "objects", "reports", "results", "sta"]

RC_RULES = {"slow": "max", "fast": "min"}   # extraction rules of each corner
DERATE = 0.05
FLOW_MINUTES = 20
STA_MINUTES = 5

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# PARSING
def parse_slack(text, side):
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(f"worst slack {side}")]
    if not lines:
        raise FlowError(f"no 'worst slack {side}' line")
    if len(lines) > 1:
        raise FlowError(f"'worst slack {side}' printed {len(lines)} times")
    match = re.fullmatch(rf"worst slack {side} ({NUMBER})", lines[0])
    if not match:
        raise FlowError(f"garbled line '{lines[0]}'")
    slack = float(match.group(1))
    if abs(slack) >= 1e6:   # OpenSTA's infinity
        raise FlowError(f"no constrained path: '{lines[0]}'")
    return slack


def corner_slacks(text):
    return parse_slack(text, "max"), parse_slack(text, "min")


def worst_slacks(reports, corners=("slow", "fast")):
    missing = [corner for corner in corners if corner not in reports]
    if missing:
        raise FlowError(f"no timing report for corner {', '.join(missing)}")
    slacks = {}
    for corner in corners:
        try:
            slacks[corner] = corner_slacks(reports[corner])
        except FlowError as error:
            raise FlowError(f"{corner} corner: {error}") from None
    return min(s[0] for s in slacks.values()), min(s[1] for s in slacks.values())


# The router's report holds one record for each violation, and the count must match the last
# one in the routing log.
def route_violations(drc_report, route_log):
    records = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if drc_report.strip() and not records:
        raise FlowError("garbled DRC report: text but no 'violation type:' record")
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", route_log, re.M)
    if not counts:
        raise FlowError("no 'Number of violations' line in the routing log")
    if int(counts[-1]) != records:
        raise FlowError(f"DRC report has {records} violations, the routing log {counts[-1]}")
    return records


# FLOW
def corner_libs(config_text):
    libs = {}
    for corner in RC_RULES:
        match = re.search(rf"^export {corner.upper()}_LIB_FILES = \$\(TRIM_LIB_DIR\)/(\S+)\s*$", config_text, re.M)
        if not match:
            raise FlowError(f"config.mk gives no single {corner.upper()}_LIB_FILES")
        libs[corner] = match.group(1)
    return libs


def clean_env():
    env = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    env["TMPDIR"] = "/tmp"   # abc hangs on a long TMPDIR without a terminal
    return env


def need(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"${name} is not set")
    return pathlib.Path(value)


def run_flow(flow_home, log):
    for name in STAGE_DIRS:
        shutil.rmtree(WORK / name, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"]
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=WORK, env=clean_env(), stdout=out, stderr=subprocess.STDOUT,
                                  timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow took over {FLOW_MINUTES} minutes (log {log})") from None
    if done.returncode:
        tail = "".join(open(log).readlines()[-20:])
        raise FlowError(f"the flow failed with exit {done.returncode} (log {log}):\n{tail}")


# TIMING
# The SPEF is read again after the SDC, because OpenSTA times a load set after the parasitics
# wrongly until then.
STA_SCRIPT = """\
read_liberty {lib}
read_db {odb}
set ::clock_tree_built 1
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
puts "== {corner}: {lib_name}, {rc} RC, derate -early {early} -late {late}"
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def time_corner(corner, lib, rules, odb, out):
    script = out / f"{corner}.tcl"
    report = out / f"{corner}.rpt"
    script.write_text(STA_SCRIPT.format(
        corner=corner, lib=lib, lib_name=lib.name, rules=rules, rc=RC_RULES[corner], odb=odb,
        spef=out / f"{corner}.spef", sdc=SDC, early=1 - DERATE, late=1 + DERATE))
    with open(report, "w") as log:
        try:
            done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)],
                                  cwd=out, env=clean_env(), stdout=log, stderr=subprocess.STDOUT,
                                  timeout=STA_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"timing at {corner} took over {STA_MINUTES} minutes") from None
    if done.returncode:
        raise FlowError(f"timing at {corner} failed with exit {done.returncode} (report {report})")
    return report.read_text()


# MAIN
def need_file(path, what):
    if not path.is_file():
        raise FlowError(f"no {what}: {path}")
    return path


def read(path, what):
    return need_file(path, what).read_text(errors="replace")


def main():
    parser = argparse.ArgumentParser(description="Trim logic through the OpenROAD flow, timed at the slow and fast corners")
    parser.add_argument("--where", action="store_true", help="also print where the results are")
    args = parser.parse_args()

    flow_home = need("FLOW_HOME")
    lib_dir = need("PDK_ROOT") / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    rc_dir = need("PDK_ROOT") / "sky130A" / "libs.tech" / "openlane"
    libs = corner_libs(CONFIG.read_text())

    log = WORK / "flow.log"
    run_flow(flow_home, log)

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    odb = need_file(results / "6_final.odb", "final layout")
    violations = route_violations(read(reports / "5_route_drc.rpt", "route DRC report"),
                                  read(logs / "5_2_route.log", "routing log"))

    sta = WORK / "sta"
    sta.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {corner: pool.submit(time_corner, corner, lib_dir / libs[corner],
                                    rc_dir / f"rules.openrcx.sky130A.{RC_RULES[corner]}.calibre", odb, sta)
                for corner in RC_RULES}
        texts = {corner: job.result() for corner, job in jobs.items()}
    setup, hold = worst_slacks(texts)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (used.ru_utime + used.ru_stime) / 60
    (WORK / "cpu_minutes.txt").write_text(f"{cpu_minutes:.2f}\n")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    if args.where:
        print(f"layout: {results.relative_to(ROOT)} (6_final.odb, 6_final.gds, 6_final.v)")
        print(f"flow reports and pictures: {reports.relative_to(ROOT)}")
        print(f"flow log: {log.relative_to(ROOT)}, stage logs in {logs.relative_to(ROOT)}")
        print(f"timing: {(sta / 'slow.rpt').relative_to(ROOT)}, {(sta / 'fast.rpt').relative_to(ROOT)}")
        print(f"cpu_minutes = {cpu_minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
