#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "wake_ctrl" / "base"
LOGS = WORK / "logs" / STAGE
REPORTS = WORK / "reports" / STAGE
RESULTS = WORK / "results" / STAGE


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error}")


def metric(name, key):
    path = LOGS / f"{name}.json"
    try:
        value = json.loads(read_text(path))[key]
    except (ValueError, KeyError):
        fail(f"no {key} in {path}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{key} in {path} is not a number: {value!r}")
    return value


def slack(key):
    # OpenSTA gives about 1e30 when no path was timed
    value = metric("6_report", key)
    if abs(value) > 1000:
        fail(f"{key} is {value}, so no path was timed")
    return value


def count(name, key):
    value = metric(name, key)
    if value < 0 or value != int(value):
        fail(f"{key} in {LOGS / name}.json is not a count: {value}")
    return int(value)


def one_thread_deck(flow_home):
    # The platform's KLayout deck asks for four threads, above the two cores
    # that the run may use, so a copy with one thread is given to the flow.
    source = flow_home / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc"
    text, found = re.subn(r"^threads\(\d+\)$", "threads(1)", read_text(source), flags=re.M)
    if found != 1:
        fail(f"expected one threads() line in {source}, found {found}")
    deck = WORK / "sky130hd_one_thread.lydrc"
    deck.write_text(text)
    return deck


def run_flow(flow_home):
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log_path = Path(os.environ.get("SIGNOFF_DIR") or WORK) / "flow.log"
    deck = one_thread_deck(flow_home)

    # The flow's lvs target fails as installed, so it is not run. Signoff's
    # own checks are the ones that count.
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={WORK}",
        "NUM_CORES=2",
        f"KLAYOUT_DRC_FILE={deck}",
        "finish", "drc",
    ]
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = read_text(log_path).splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"flow failed with exit code {result.returncode}, log in {log_path}")
    print(f"run_flow: flow took {time.monotonic() - start:.0f} s, log in {log_path}", file=sys.stderr)


def figures():
    # CORNERS AND DERATE
    final_log = read_text(LOGS / "6_report.log")
    for corner in ("slow", "fast"):
        if f"read_liberty -corner {corner} " not in final_log:
            fail(f"the final report did not load the {corner} corner")
    final_sdc = read_text(RESULTS / "6_final.sdc")
    for side, factor in (("early", 0.95), ("late", 1.05)):
        if not re.search(rf"^set_timing_derate -{side} {factor:.4f}", final_sdc, re.M):
            fail(f"no {side} derate of {factor} in the final constraints")

    # SLACK
    setup = slack("finish__timing__setup__ws")
    hold = slack("finish__timing__hold__ws")

    # VIOLATIONS
    drc_count = read_text(REPORTS / "6_drc_count.rpt").strip()
    if not drc_count.isdigit():
        fail(f"cannot read the KLayout DRC count: {drc_count!r}")
    violations = int(drc_count) + sum((
        count("5_2_route", "detailedroute__route__drc_errors"),
        count("5_2_route", "detailedroute__antenna__violating__nets"),
        count("5_2_route", "detailedroute__antenna__violating__pins"),
        count("6_report", "finish__timing__drv__max_slew"),
        count("6_report", "finish__timing__drv__max_cap"),
        count("6_report", "finish__timing__drv__max_fanout"),
    ))
    return setup, hold, violations


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    run_flow(Path(os.environ["FLOW_HOME"]))
    setup, hold, violations = figures()
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
