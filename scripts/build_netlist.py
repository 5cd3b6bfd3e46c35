import argparse
import os
import sys

sys.path.insert(0, os.getcwd())

from huitile import block, cells  # noqa: E402

parser = argparse.ArgumentParser(description="writes the SPICE subcircuit of a cell")
parser.add_argument("cell")
parser.add_argument("--out")
parser.add_argument("--module", action="append", help="description module (default blocks.ifamp)")
args = parser.parse_args()
out = args.out or f"build/netlist/{args.cell}.spice"
if os.path.exists(out):
    os.remove(out)
try:
    text = block.netlist(cells.describe(args.cell, args.module))
except ValueError as error:
    message = str(error) if str(error).startswith(f"{args.cell}:") else f"{args.cell}: {error}"
    sys.exit(f"build_netlist.py: {message}")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
with open(out, "w") as handle:
    handle.write(text)
print(out)
