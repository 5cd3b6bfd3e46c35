#!/usr/bin/env python3
import argparse
import os
import sys

sys.path.insert(0, os.getcwd())

from huitile import ringcheck  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks the ptap and nwell tie rings of GDS cells.")
    parser.add_argument("--net", help="net name the ptap ring labels must carry (A,B for either)")
    parser.add_argument("--well-net", help="net name the nwell ring labels must carry (A,B for either)")
    parser.add_argument("gds", nargs="+", help="GDS files, each judged by its top cell")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        if stop.code:
            print("fail - bad arguments")
            print("RINGS FAIL")
        raise
    try:
        passed, lines = ringcheck.check(arguments.gds, arguments.net, arguments.well_net)
    except Exception as error:
        passed, lines = False, [f"fail - {type(error).__name__}: {error}", "RINGS FAIL"]
    for line in lines:
        print(line)
    sys.stdout.flush()
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
