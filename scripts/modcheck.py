import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

SKIPPED_CHECK = "ng_nomodcheck"


def checked_init(source):
    """signoff's start-up lines without the one that turns BSIM's parameter check off."""
    try:
        lines = pathlib.Path(source).read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"modcheck: cannot read the start-up file {source}: {error.strerror}")
    return "".join(line + "\n" for line in lines if SKIPPED_CHECK not in line.split())


def judge(returncode, log, figure):
    """(passed, lines to print) for one ngspice run."""
    lines = log.splitlines()
    fatal = []
    for index, line in enumerate(lines):
        if line.startswith("Fatal"):
            fatal.append(line.strip())
            if line.startswith("Fatal error") and index + 1 < len(lines):
                fatal.append(lines[index + 1].strip())
    if fatal:
        return False, fatal
    errors = [line.strip() for line in lines if line.startswith("Error")]
    if returncode != 0 or errors:
        return False, [f"ngspice exited with {returncode}", *errors]
    values = re.findall(rf"^{re.escape(figure)} = (\S+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        return False, [f"the run printed {figure} {len(values)} times, expected once"]
    try:
        value = float(values[0])
    except ValueError:
        return False, [f"{figure} = {values[0]} is not a number"]
    if not math.isfinite(value):
        return False, [f"{figure} = {values[0]} is not a number"]
    return True, [f"model check passed ({figure} = {values[0]})"]


def check_run(run, copy, init, figure):
    if not (run / "run.sp").is_file():
        return False, [f"no run deck at {run}"]
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(run, copy)
    (copy / ".spiceinit").write_text(init)

    # ngspice reads .spiceinit from its working folder first, and from SPICE_USERINIT_DIR otherwise, so both
    # point at the copy. signoff's own start-up file must never be read here.
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(copy))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=copy, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        return False, [f"ngspice could not run: {error}"]
    log = result.stdout + result.stderr
    (copy / "modcheck.log").write_text(log)
    return judge(result.returncode, log, figure)


def main(arguments):
    parser = argparse.ArgumentParser(description="Reruns signoff's op decks with BSIM's parameter check on.")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--vcm", required=True)
    parser.add_argument("--init", required=True, help="signoff's .spiceinit of the runs")
    parser.add_argument("--figure", default="worst_margin_mv")
    parser.add_argument("runs", help="folder of signoff's op runs, one folder per corner")
    parser.add_argument("copies", help="folder for the copies")
    options = parser.parse_args(arguments)

    init = checked_init(options.init)
    failed = 0
    for corner in options.corners.split(","):
        name = f"{corner}_vcm_{options.vcm}"
        passed, lines = check_run(pathlib.Path(options.runs) / name, pathlib.Path(options.copies) / name,
                                  init, options.figure)
        failed += not passed
        print(f"{corner}:")
        for line in lines:
            print(f"    {line}")
    if failed:
        raise SystemExit(f"modcheck: {failed} corners failed")


if __name__ == "__main__":
    main(sys.argv[1:])
