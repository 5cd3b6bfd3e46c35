#!/usr/bin/env python3
import argparse
import os
import sys

sys.path.insert(0, os.getcwd())

from blocks import ifamp  # noqa: E402
from huitile.views import symbol  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Writes the xschem symbol of a block from its ports")
    parser.add_argument("cell", choices=ifamp.VIEWS)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        symbol.write(args.cell, ifamp.port_kinds(args.cell), args.out)
    except (ValueError, KeyError) as error:
        print(f"build_symbol.py: {args.cell}: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {len(ifamp.port_kinds(args.cell))} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
