"""Runs the kit's stock OpenROAD flow on the logic, with every result under build/flow."""

import os
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
RESULTS = os.path.join(WORK, "results", "sky130hd", "therm", "base")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        print("error: FLOW_HOME does not point at the flow", file=sys.stderr)
        return 1
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}",
               f"WORK_HOME={WORK}", f"THERM_ROOT={ROOT}", f"PDK_ROOT={os.environ.get('PDK_ROOT', '/opt/pdk')}",
               "NUM_CORES=2", "finish"]

    began = time.monotonic()
    with open(os.path.join(WORK, "flow.log"), "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - began
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    with open(os.path.join(WORK, "run_time.txt"), "w") as record:
        record.write(f"cpu_s = {cpu:.1f}\nwall_s = {wall:.1f}\nstatus = {status}\n")
    print(f"flow: {cpu:.0f} CPU s, {wall:.0f} s wall, exit {status}")
    if status != 0:
        print(f"error: the flow failed, see {os.path.relpath(os.path.join(WORK, 'flow.log'), ROOT)}", file=sys.stderr)
        return 1
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        if not os.path.isfile(os.path.join(RESULTS, name)):
            print(f"error: the flow wrote no {name}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
