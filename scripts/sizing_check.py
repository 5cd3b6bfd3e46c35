#!/usr/bin/env python3
import argparse
import difflib
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = "build/sizing_check"
SIGNOFF = "build/signoff/ifamp"
WIRING_CELLS = ("ifamp_pair", "ifamp_cascode")
LOG_TAIL = 40

# option of scripts/sizing.py, committed file
OUTPUTS = (("--sizes", "blocks/ifamp_sizes.json"),
           ("--report", "doc/ifamp_sizing.md"),
           ("--spread", "doc/ifamp_spread.md"))

# The reports name the commit they were made from, which necessarily differs
# between the committed copy and a fresh run. Only the first such phrase of a
# file is set aside, so a commit named anywhere else still counts.
PROVENANCE = re.compile(r"from (?:commit [0-9a-f]{4,40}(?: with uncommitted changes)?|an unknown commit)")
PLACEHOLDER = "from <commit>"


class CheckError(Exception):
    pass


def normalized(text):
    return PROVENANCE.sub(PLACEHOLDER, text, count=1)


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise CheckError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: unreadable ({error})") from None


def differences(committed, written):
    """Unified diff of two files with their provenance set aside, empty when they agree."""
    before = normalized(read(committed)).splitlines(keepends=True)
    after = normalized(read(written)).splitlines(keepends=True)
    return list(difflib.unified_diff(before, after, fromfile=os.path.relpath(committed),
                                     tofile=os.path.relpath(written)))


def wiring_netlists(signoff):
    paths = [os.path.join(signoff, "netlists", f"{cell}.spice") for cell in WIRING_CELLS]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise CheckError(f"no extracted wiring in {', '.join(missing)}; run "
                         "signoff run signoff/ifamp.toml --only pex first")
    return paths


def run_sizing(work, signoff, jobs):
    """Runs scripts/sizing.py with its outputs in the work folder and returns their paths."""
    runs = os.path.join(work, "runs")
    written = {option: os.path.join(work, os.path.basename(path)) for option, path in OUTPUTS}
    if any(os.path.abspath(written[option]) == os.path.join(ROOT, path) for option, path in OUTPUTS):
        raise CheckError(f"{work}: the check would overwrite the committed files there")

    # outputs of an earlier check must not stand in for files that this run fails to write
    for path in written.values():
        if os.path.exists(path):
            os.remove(path)
    shutil.rmtree(runs, ignore_errors=True)
    os.makedirs(work, exist_ok=True)

    command = [sys.executable, "scripts/sizing.py", "--work", runs,
               "--signoff", signoff, "--jobs", str(jobs)]
    for option, path in written.items():
        command += [option, path]

    log = os.path.join(work, "sizing.log")
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PYTHONUNBUFFERED="1"))
    if result.returncode:
        with open(log, encoding="utf-8", errors="replace") as handle:
            tail = handle.readlines()[-LOG_TAIL:]
        sys.stderr.writelines(tail)
        raise CheckError(f"scripts/sizing.py exited with status {result.returncode} (log in {log})")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="reruns scripts/sizing.py and compares its outputs with the committed sizes and reports")
    parser.add_argument("--signoff", default=os.path.join(ROOT, SIGNOFF),
                        help="signoff's folder of the ifamp cells, whose netlists/ holds their extracted wiring")
    parser.add_argument("--work", default=os.path.join(ROOT, WORK))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    work, signoff = os.path.abspath(args.work), os.path.abspath(args.signoff)
    try:
        wiring_netlists(signoff)
        written = run_sizing(work, signoff, args.jobs)
        failed = []
        for option, committed in OUTPUTS:
            try:
                diff = differences(os.path.join(ROOT, committed), written[option])
            except CheckError as error:
                print(f"sizing check: {error}", file=sys.stderr)
                failed.append(committed)
                continue
            if diff:
                sys.stdout.writelines(diff)
                failed.append(committed)
    except CheckError as error:
        print(f"sizing check failed: {error}", file=sys.stderr)
        return 1

    if failed:
        print(f"sizing check failed: {', '.join(failed)} not reproduced by scripts/sizing.py", file=sys.stderr)
        return 1
    print("sizing check passed: scripts/sizing.py reproduces " + ", ".join(path for _, path in OUTPUTS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
