#!/usr/bin/env python3
import os
import subprocess
import sys
import time

sys.path.insert(0, os.getcwd())

from huitile.extract import network, tech  # noqa: E402

CELL = "ifamp"
CONFIG = "signoff/ifamp.toml"
OUT = "build/extract/bench"


def main():
    for path in (f"build/gds/{CELL}.gds", f"build/report/{CELL}.json", f"build/netlist/{CELL}.spice"):
        if not os.path.isfile(path):
            print(f"extract_bench.py: no {path}; run make layouts netlists", file=sys.stderr)
            return 1
    start = time.perf_counter()
    network.extract(CELL, f"build/gds/{CELL}.gds", f"build/report/{CELL}.json", f"build/netlist/{CELL}.spice",
                    tech.read())
    own = time.perf_counter() - start

    start = time.perf_counter()
    result = subprocess.run(["signoff", "extract", CONFIG, CELL, "-j", "1", "--out", os.path.join(OUT, "logs"),
                             "--to", os.path.join(OUT, "netlists")], capture_output=True, text=True)
    magic = time.perf_counter() - start
    if result.returncode:
        print(f"extract_bench.py: signoff extract exited {result.returncode}\n{result.stdout}{result.stderr}",
              file=sys.stderr)
        return 1
    print(f"own RC extraction of {CELL}: {own:.2f} s")
    print(f"signoff extract of {CELL} (Magic, one core): {magic:.2f} s")
    print(f"ratio of signoff's time to the own: {magic / own:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
