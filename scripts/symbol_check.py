#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.getcwd())

from blocks.ifamp import VICM  # noqa: E402
from huitile import spice  # noqa: E402

TESTBENCHES = {"ifamp": "tests/cases/ifamp_tb.sch", "ifamp_plain": "tests/cases/ifamp_plain_tb.sch"}
RCFILE = "tests/cases/xschemrc"
BENCH = "benches/ac.sp"
# INP and INM driven apart, and INP alone: the gains of the two input sources
DRIVES = {"differential": (0.5, -0.5), "inp_alone": (1.0, 0.0)}
TOLERANCE_DB = 0.01
TOLERANCE_DEGREES = 0.1
OUTPUTS = ("diff", "outp", "outm")
CONTROL = """.control
set num_threads=1
ac lin 1 1e9 1e9
let diff = v(outp) - v(outm)
let outp = v(outp)
let outm = v(outm)
let diff_re = real(diff)
let diff_im = imag(diff)
let outp_re = real(outp)
let outp_im = imag(outp)
let outm_re = real(outm)
let outm_im = imag(outm)
echo "diff_re = $&diff_re"
echo "diff_im = $&diff_im"
echo "outp_re = $&outp_re"
echo "outp_im = $&outp_im"
echo "outm_re = $&outm_re"
echo "outm_im = $&outm_im"
.endc
.end
"""


def net(port):
    return "0" if port == "VSS" else port.lower()


def subckt_ports(path, cell):
    """The ports of a subcircuit in a netlist file, in their order."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no netlist at {path}")
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
                return words[2:]
    raise ValueError(f"{path} holds no subcircuit {cell}")


def xschem_netlist(schematic, symbols, folder):
    """The SPICE text that xschem writes in batch for a testbench, its symbols taken from the folder symbols."""
    os.makedirs(folder, exist_ok=True)
    # xschem leaves a run without a netlist where HOME has no .xschem
    os.makedirs(os.path.join(os.path.expanduser("~"), ".xschem"), exist_ok=True)
    out = os.path.join(folder, "testbench.spice")
    if os.path.exists(out):
        os.remove(out)
    env = dict(os.environ, HUITILE_SYMBOLS=os.path.abspath(symbols))
    try:
        result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", os.path.abspath(RCFILE),
                                 "--tcl", "set undo_type memory", "-o", os.path.abspath(folder),
                                 "-N", "testbench.spice", os.path.abspath(schematic)],
                                capture_output=True, text=True, env=env, timeout=120)
    except FileNotFoundError:
        raise RuntimeError("xschem is not installed") from None
    if result.returncode or not os.path.isfile(out):
        raise RuntimeError(f"xschem wrote no netlist of {schematic} (exit {result.returncode}): "
                           f"{(result.stdout + result.stderr).strip()[-400:]}")
    with open(out) as handle:
        return handle.read()


def instance(text, cell):
    """The nodes of the one instance of cell in a netlist of a testbench."""
    found = [line.split() for line in text.splitlines()
             if line.split() and line.split()[0][0] in "xX" and line.split()[-1] == cell]
    if len(found) != 1:
        raise ValueError(f"the testbench holds {len(found)} instances of {cell}, not one")
    return found[0][1:-1]


def body(text, cell):
    """The element lines of the testbench's top level, from xschem's netlist."""
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith("**.subckt"):
            inside = True
        elif line.startswith("**.ends"):
            inside = False
        elif inside and line.strip() and not line.startswith("*"):
            lines.append(line)
    if not any(line.split()[-1] == cell for line in lines):
        raise ValueError(f"xschem's netlist of the testbench has no instance of {cell} at its top level")
    return "\n".join(lines) + "\n"


def reference(cell, ports):
    """The ac bench's circuit around cell, with its input sources' gains as gp and gm."""
    with open(BENCH) as handle:
        _, _, text = handle.read().partition("\n")
    text = text.split(".control")[0]
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(".param"):
            continue
        if words[0] == "xdut":
            line = f"xdut {' '.join(net(port) for port in ports)} {cell}"
        elif words[0] in ("ep", "em"):
            line = " ".join(words[:5] + ["'gp'" if words[0] == "ep" else "'gm'"])
        elif words[0] in ("een", "eenb") and "EN" not in ports:
            continue
        lines.append(line)
    if not any(line.startswith("xdut") for line in lines) or len([w for w in lines if w[:2] in ("ep", "em")]) != 2:
        raise ValueError(f"{BENCH}: no xdut line or not both input sources ep and em")
    return "\n".join(lines) + "\n"


def simulate(circuit, netlist, drive, folder):
    gp, gm = DRIVES[drive]
    deck = (f"symbol check of {os.path.basename(netlist)}, {drive}\n{spice.header('tt', 27)}"
            f".include {os.path.abspath(netlist)}\n"
            f".param ibias=91u vicm={VICM} cload=50f gp={gp} gm={gm}\n{circuit}{CONTROL}")
    names = [f"{output}_{part}" for output in OUTPUTS for part in ("re", "im")]
    printed = spice.run(deck, folder, names)
    return {output: complex(printed[f"{output}_re"], printed[f"{output}_im"]) for output in OUTPUTS}


def differences(found, expected):
    """(output, dB and degrees of difference, dB and degrees expected) of each output, and the misses as lines."""
    rows, misses = [], []
    for output in OUTPUTS:
        a, b = found[output], expected[output]
        if not a or not b:
            raise ValueError(f"{output} is zero, so its phase is undefined")
        decibels = 20 * math.log10(abs(a) / abs(b))
        degrees = math.degrees(cmath.phase(a / b))
        rows.append((output, decibels, degrees, 20 * math.log10(abs(b)), math.degrees(cmath.phase(b))))
        if abs(decibels) > TOLERANCE_DB or abs(degrees) > TOLERANCE_DEGREES:
            misses.append(f"{output}: {20 * math.log10(abs(a)):.4f} dB at {math.degrees(cmath.phase(a)):.2f} deg "
                          f"against {20 * math.log10(abs(b)):.4f} dB at {math.degrees(cmath.phase(b)):.2f} deg")
    return rows, misses


def check(cell, netlist, symbols, folder):
    """Misses of the symbol of cell: its instance's port order and its complex gains against the ac bench."""
    ports = subckt_ports(netlist, cell)
    text = xschem_netlist(TESTBENCHES[cell], symbols, os.path.join(folder, "xschem"))
    nodes = instance(text, cell)
    expected_nodes = [net(port) for port in ports]
    misses = []
    if nodes != expected_nodes:
        misses.append(f"the instance of {cell} joins {' '.join(nodes)} where its subcircuit's order "
                      f"({' '.join(ports)}) wants {' '.join(expected_nodes)}")
    circuit, bench = body(text, cell), reference(cell, ports)
    rows = {}
    for drive in DRIVES:
        found = simulate(circuit, netlist, drive, os.path.join(folder, f"{drive}_symbol"))
        expected = simulate(bench, netlist, drive, os.path.join(folder, f"{drive}_bench"))
        rows[drive], missed = differences(found, expected)
        misses += [f"{drive}, {line}" for line in missed]
    return rows, misses


def main():
    parser = argparse.ArgumentParser(description="Netlists the testbench of a block's symbol with xschem and "
                                                 "compares its complex gain at 1 GHz with the ac bench's")
    parser.add_argument("--cell", choices=sorted(TESTBENCHES), default="ifamp")
    parser.add_argument("--netlist", help="subcircuits of the block (default: signoff's extracted netlist)")
    parser.add_argument("--symbols", default=".", help="folder that holds symbols/CELL.sym")
    parser.add_argument("--out", default="build/symbol_check")
    args = parser.parse_args()
    netlist = args.netlist or f"build/signoff/ifamp/netlists/{args.cell}.spice"
    try:
        rows, misses = check(args.cell, netlist, args.symbols, os.path.join(args.out, args.cell))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"symbol_check.py: {args.cell}: {error}", file=sys.stderr)
        return 1
    for drive, lines in rows.items():
        for output, decibels, degrees, bench_db, bench_degrees in lines:
            print(f"{args.cell} {drive} {output}: {decibels:+.5f} dB, {degrees:+.4f} deg against the ac bench's "
                  f"{bench_db:.4f} dB at {bench_degrees:.2f} deg")
    for line in misses:
        print(f"symbol_check.py: {args.cell}: {line}", file=sys.stderr)
    print(f"SYMBOL {'FAIL' if misses else 'PASS'} {args.cell} on {netlist}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
