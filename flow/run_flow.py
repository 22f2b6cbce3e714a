#!/usr/bin/env python3
# ==============================================================================
# run_flow.py    Stock ORFS run and sign-off figures of lo_search
# ==============================================================================

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "flow")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "lo_search.sdc")

DESIGN = "lo_search"
PLATFORM = "ihp-sg13g2"
RESULTS = os.path.join(BUILD, "results", PLATFORM, DESIGN, "base")
REPORTS = os.path.join(BUILD, "reports", PLATFORM, DESIGN, "base")
LOGS = os.path.join(BUILD, "logs", PLATFORM, DESIGN, "base")

# ------------------------------------------------------------------------------
# Timing setup
# ------------------------------------------------------------------------------

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CLOCKS = ("ref_clk", "div16")
CHECKS = ("setup", "hold")

# OpenSTA reports an unconstrained group as about 1e30
LARGEST_SLACK_NS = 1.0e6

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

report_checks -path_delay min_max -group_path_count 1 -digits 4
foreach clock {{{clocks}}} {{
  foreach {{check delay}} {{setup max hold min}} {{
    foreach path [find_timing_paths -path_group $clock -path_delay $delay -group_path_count 1] {{
      puts "slack $clock $check [get_property $path slack]"
    }}
  }}
}}
"""

ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK_LINE = re.compile(r"^slack\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)

AREA_METRICS = {
    "cells": "finish__design__instance__count__stdcell",
    "cell_area_um2": "finish__design__instance__area__stdcell",
    "core_area_um2": "finish__design__core__area",
}


class FlowError(RuntimeError):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError("cannot read %s (%s)" % (path, error.strerror))


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------

def drc_violations(text):
    """Records in the detailed router's DRC report; empty means clean."""
    records = len(re.findall(r"^violation type:", text, re.M))
    boxes = len(re.findall(r"^\s*bbox = \(.*\) on Layer \S+", text, re.M))
    if text.strip() and (records == 0 or records != boxes):
        raise FlowError("DRC report not understood (%d records, %d boxes)"
                        % (records, boxes))
    return records


def last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise FlowError("no %s in the route log" % what)
    return int(found[-1])


def violations(drc_report, route_log, antenna_report):
    """Router DRC records plus nets failing the final antenna check."""
    drc = drc_violations(drc_report)
    logged = last_count(ROUTER_COUNT, route_log, "router violation count")
    if drc != logged:
        raise FlowError("DRC report holds %d violations, the route log %d"
                        % (drc, logged))

    antenna = last_count(ANTENNA_NETS, route_log, "antenna check")
    if (antenna == 0) != (not antenna_report.strip()):
        raise FlowError("antenna report and route log disagree (%d nets)"
                        % antenna)
    return drc + antenna


def slacks(text):
    """{(clock, check): slack in ns} from one corner's timing log."""
    table = {}
    for clock, check, value in SLACK_LINE.findall(text):
        if clock not in CLOCKS or check not in CHECKS:
            raise FlowError("unexpected slack line for %s %s" % (clock, check))
        if (clock, check) in table:
            raise FlowError("two %s slacks for %s" % (check, clock))
        try:
            slack = float(value)
        except ValueError:
            raise FlowError("%s slack of %s reads '%s'" % (check, clock, value))
        if not math.isfinite(slack) or abs(slack) >= LARGEST_SLACK_NS:
            raise FlowError("%s of %s is unconstrained" % (check, clock))
        table[(clock, check)] = slack
    missing = [clock + " " + check for clock in CLOCKS for check in CHECKS
               if (clock, check) not in table]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return table


def worst(corners, check):
    """Least slack of one check over every corner and clock."""
    if not corners:
        raise FlowError("no corner timed")
    return min(table[(clock, check)] for table in corners.values()
               for clock in CLOCKS)


def areas(metrics_text):
    try:
        metrics = json.loads(metrics_text)
    except ValueError:
        raise FlowError("final metrics are not JSON")
    figures = {}
    for name, key in AREA_METRICS.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or value <= 0:
            raise FlowError("final metrics lack %s" % key)
        figures[name] = value
    return figures


# ------------------------------------------------------------------------------
# Tool runs
# ------------------------------------------------------------------------------

def required_env(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError("%s is not set" % name)
    return value


def run(command, log_path, env=None):
    with open(log_path, "w") as log:
        status = subprocess.call(command, stdout=log, stderr=subprocess.STDOUT,
                                 env=env, cwd=ROOT)
    if status != 0:
        tail = read(log_path).splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError("%s exited with %d, see %s"
                        % (command[0], status, os.path.relpath(log_path, ROOT)))


def route(flow_home):
    # Make's own flags and overrides from the project's make would leak into
    # the flow's make, so the flow gets an environment without them.
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    run(["make", "-C", flow_home, "DESIGN_CONFIG=" + CONFIG,
         "WORK_HOME=" + BUILD, "finish"],
        os.path.join(BUILD, "orfs.log"), env)


def time_corner(corner, pdk_root):
    liberty = os.path.join(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                           "lib", LIBERTY[corner])
    for path in (liberty, os.path.join(RESULTS, "6_final.v"),
                 os.path.join(RESULTS, "6_final.spef")):
        if not os.path.isfile(path):
            raise FlowError("missing " + path)

    script = os.path.join(BUILD, "sta_%s.tcl" % corner)
    with open(script, "w") as handle:
        handle.write(STA_SCRIPT.format(
            liberty=liberty, design=DESIGN, sdc=SDC,
            netlist=os.path.join(RESULTS, "6_final.v"),
            spef=os.path.join(RESULTS, "6_final.spef"),
            clocks=" ".join(CLOCKS)))

    log_path = os.path.join(BUILD, "sta_%s.log" % corner)
    run([os.environ.get("STA", "sta"), "-no_init", "-no_splash",
         "-threads", "1", "-exit", script], log_path)
    return slacks(read(log_path))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        flow_home = required_env("FLOW_HOME")
        pdk_root = required_env("PDK_ROOT")

        # A fresh start every time, so no figure comes from an earlier run
        shutil.rmtree(BUILD, ignore_errors=True)
        os.makedirs(BUILD)
        route(flow_home)

        count = violations(read(os.path.join(REPORTS, "5_route_drc.rpt")),
                           read(os.path.join(LOGS, "5_2_route.log")),
                           read(os.path.join(REPORTS, "drt_antennas.log")))
        corners = {corner: time_corner(corner, pdk_root) for corner in LIBERTY}
        figures = areas(read(os.path.join(LOGS, "6_report.json")))
    except FlowError as error:
        sys.stderr.write("run_flow: %s\n" % error)
        return 1

    print("violations = %d" % count)
    for check in CHECKS:
        print("%s_slack_ns = %.4f" % (check, worst(corners, check)))
    for corner in LIBERTY:
        for check in CHECKS:
            print("%s_slack_%s_ns = %.4f"
                  % (check, corner, worst({corner: corners[corner]}, check)))
    print("cells = %d" % figures["cells"])
    print("cell_area_um2 = %.1f" % figures["cell_area_um2"])
    print("core_area_um2 = %.1f" % figures["core_area_um2"])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    sys.stderr.write("run_flow: %.0f CPU-seconds\n"
                     % (usage.ru_utime + usage.ru_stime))
    return 0


if __name__ == "__main__":
    sys.exit(main())
