#!/usr/bin/env python3
"""The controller through the kit's OpenROAD flow, then timed at the slow and fast corners."""

import os
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.flow import (ReportError, drc_items, gating_checks, read_text,  # noqa: E402
                          route_violations, worst_slacks)

LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class FlowError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value or not os.path.isdir(value):
        raise FlowError(f"{name} does not name a folder")
    return value


def run(command, log, extra=None):
    """Run a command with its output in a log, and fail on a non-zero status."""
    env = dict(os.environ, **(extra or {}))
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        tail = read_text(log).splitlines()[-20:]
        raise FlowError(f"{command[0]} stopped with status {status}, see {log}:\n" + "\n".join(tail))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    work = os.path.join(folder, "orfs")
    try:
        flow_home = environment("FLOW_HOME")
        pdk_root = environment("PDK_ROOT")

        # start from an empty work folder, so that no old report is read
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        results = os.path.join(work, "results", "sky130hd", "sar_ctrl", "base")
        logs = os.path.join(work, "logs", "sky130hd", "sar_ctrl", "base")
        reports = os.path.join(work, "reports", "sky130hd", "sar_ctrl", "base")

        # place, route and check the layout with the stock flow
        start, cpu = time.time(), children_cpu()
        print("flow: running the OpenROAD flow on sar_ctrl (sky130hd)", flush=True)
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/logic/flow.mk",
             f"WORK_HOME={work}", f"PROJECT_ROOT={ROOT}", "finish", "drc"],
            os.path.join(folder, "orfs.log"))
        print(f"flow: flow done in {time.time() - start:.0f} s, "
              f"{children_cpu() - cpu:.0f} CPU s", flush=True)

        # time the routed design at each corner alone
        slacks = {}
        for corner, liberty in LIBERTY.items():
            print(f"flow: timing at the {corner} corner ({liberty})", flush=True)
            report = os.path.join(folder, f"timing_{corner}.rpt")
            run(["openroad", "-exit", "-no_splash", "-threads", "1",
                 os.path.join(ROOT, "logic", "flow_timing.tcl")], report,
                {"FLOW_RESULTS": results, "FLOW_CORNER": corner,
                 "FLOW_SDC": os.path.join(ROOT, "logic", "sar_ctrl.sdc"),
                 "FLOW_LIBERTY": os.path.join(pdk_root, "sky130A", "libs.ref",
                                              "sky130_fd_sc_hd", "lib", liberty)})
            text = read_text(report)
            for pin, setup, hold in gating_checks(text):
                print(f"flow: {corner} gating check at {pin}: setup {setup:.3f} ns, "
                      f"hold {hold:.3f} ns")
            slacks[corner] = worst_slacks(text)

        violations = route_violations(read_text(os.path.join(logs, "5_2_route.json")))
        markers = drc_items(read_text(os.path.join(reports, "6_drc.lyrdb")))
        print(f"flow: {violations} routing and antenna violations, {markers} DRC markers")
        print(f"flow: done in {time.time() - start:.0f} s, {children_cpu() - cpu:.0f} CPU s")
    except (FlowError, ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # each slack under its own name, then all four under slack_ns
    for corner, (setup, hold) in slacks.items():
        print(f"setup_{corner}_ns = {setup:.3f}")
        print(f"hold_{corner}_ns = {hold:.3f}")
    for setup, hold in slacks.values():
        print(f"slack_ns = {setup:.3f}")
        print(f"slack_ns = {hold:.3f}")
    print(f"violations = {violations + markers}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
