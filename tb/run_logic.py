#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "wake_ctrl.sv"
BENCHES = [
    ("wake_ctrl_tb", "failures"),
    ("wake_ctrl_reset_tb", "unknown_outputs"),
]
TIMEOUT_S = 300


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        log.write_text(f"timed out after {TIMEOUT_S} s\n")
        return None
    except OSError as error:
        log.write_text(f"{error}\n")
        return None
    log.write_text(result.stdout + result.stderr)
    return result


def give_up(name, what, log):
    print(f"{name}: {what}", file=sys.stderr)
    if log.exists():
        print("".join(log.read_text().splitlines(keepends=True)[-20:]), end="", file=sys.stderr)
    return None


def bench(name, figure, folder):
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compiled = run(["iverilog", "-g2012", "-Wno-timescale", "-s", name, "-o", str(image),
                    str(RTL), str(ROOT / "tb" / f"{name}.sv")], log)
    if compiled is None or compiled.returncode != 0:
        return give_up(name, "compile failed", log)

    simulated = run(["vvp", "-n", str(image)], log)
    if simulated is None or simulated.returncode != 0:
        return give_up(name, "simulation failed", log)

    # A bench that stops early prints no figure, and that must not read as zero
    found = re.findall(rf"^{figure} = (\d+)$", simulated.stdout, re.MULTILINE)
    if len(found) != 1:
        return give_up(name, f"no single '{figure} = N' line", log)
    return f"{figure} = {found[0]}"


def main():
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        lines = [bench(name, figure, folder) for name, figure in BENCHES]
    else:
        with tempfile.TemporaryDirectory(prefix="wake_ctrl_") as scratch:
            lines = [bench(name, figure, Path(scratch)) for name, figure in BENCHES]

    for line in lines:
        if line is not None:
            print(line)
    return 0 if all(lines) else 1


if __name__ == "__main__":
    sys.exit(main())
