import os

import numpy as np

from huitile import core, spice

PORTS = "INP INM OUTP OUTM EN ENB IBIAS VDD VSS"
BAND = (0.5e9, 2e9)
POINTS = 61
VICM = 0.68
CLOAD = 50e-15
WIRING = (("x1", "vss", "x_ground"), ("x2", "vss", "x_ground"), ("x1", "x2", "x_couple"),
          ("outp", "vss", "out_ground"), ("outm", "vss", "out_ground"), ("outp", "outm", "out_couple"))


def block(sizes, drivers, couplings=(), wiring=True, elements=()):
    """The core and its drivers as the subcircuit ifamp with the block's ports.

    drivers is the text of a subcircuit ifamp_drivers with the ports EN ENB ENO ENBO VCAS VSS.
    couplings are (net, net, fF) on nets of the core (x1 and x2 for XA and XB, en and enb for
    the cascode gate nets after the drivers), and elements are further netlist lines on them.
    wiring adds the capacitors of the wiring_fF entry of the sizes.
    """
    body = core.netlist(sizes, name="ifamp_core").rstrip("\n").split("\n")
    ends = body.pop()
    caps = list(couplings)
    if wiring:
        values = sizes.get("wiring_fF") or {}
        caps = [(a, b, values[key]) for a, b, key in WIRING if values.get(key)] + caps
    body += [f"cw{index} {a} {b} {value:g}f" for index, (a, b, value) in enumerate(caps)]
    body += list(elements) + [ends]
    return "\n".join(body + [
        drivers.rstrip("\n"),
        f".subckt ifamp {PORTS.lower()}",
        "xcore outp outm inp inm eno enbo ibias vdd vss ifamp_core",
        "xdrivers en enb eno enbo vdd vss ifamp_drivers",
        ".ends ifamp"]) + "\n"


def reference_deck(netlist, process, temp, enabled, ibias_ua, vdd=1.2):
    en, enb = (vdd, 0) if enabled else (0, vdd)
    return "\n".join([
        "ifamp transfer at each output in one state",
        spice.header(process, temp, vdd).rstrip(),
        f".include {os.path.abspath(netlist)}",
        f"vsupply vdd 0 {vdd}",
        f"ibias vdd ibias {ibias_ua}u",
        f"vinp inp 0 dc {VICM} ac 0.5 0",
        f"vinm inm 0 dc {VICM} ac 0.5 180",
        f"ven en 0 {en}",
        f"venb enb 0 {enb}",
        f"cloadp outp 0 {CLOAD}",
        f"cloadm outm 0 {CLOAD}",
        "xblock inp inm outp outm en enb ibias vdd 0 ifamp",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"ac lin {POINTS} {BAND[0]} {BAND[1]}",
        "wrdata transfer.txt v(outp) v(outm)",
        'echo "written = 1"',
        ".endc",
        ".end"]) + "\n"


def transfer(path):
    """Frequency and the complex transfer of OUTP and OUTM from a wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"{path}: no transfer to read ({error})") from None
    if data.shape != (POINTS, 5):
        raise RuntimeError(f"{path}: {data.shape[0]} rows of {data.shape[1]} values, "
                           f"{POINTS} rows of 5 expected")
    frequency, outp_re, outp_im, outm_re, outm_im = data.T
    return frequency, outp_re + 1j * outp_im, outm_re + 1j * outm_im


def reference(netlist, process, temp, folder, ibias_ua, vdd=1.2):
    """Enabled minus disabled gain in dB at each output and frequency, from one run a state.

    Returns the frequencies and, for outp and outm, the difference at each of them.
    """
    gains = {}
    for state in ("enabled", "disabled"):
        place = os.path.join(folder, state)
        spice.run(reference_deck(netlist, process, temp, state == "enabled", ibias_ua, vdd), place,
                  ["written"])
        frequency, outp, outm = transfer(os.path.join(place, "transfer.txt"))
        gains[state] = {"outp": outp, "outm": outm}
    difference = {output: 20 * np.log10(np.abs(gains["enabled"][output]) / np.abs(gains["disabled"][output]))
                  for output in ("outp", "outm")}
    return frequency, difference


def least(frequency, difference):
    """The least difference of each output over the band and the frequency where it falls."""
    return {output: (float(values.min()), float(frequency[values.argmin()]))
            for output, values in difference.items()}
