import math
import os
import re
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from huitile import core, spice

BAND = (0.5e9, 2e9)
BAND_POINTS = 4
VICM = 0.68
CLOAD = 50e-15
ENABLED_ON = ("mb", "mt", "m1", "m2", "m3a", "m4a", "m3b", "m4b")
DISABLED_ON = ("mb", "mt", "m1", "m2", "m3a", "m5a", "m3b", "m5b")
LINE = re.compile(r"^(enabled|disabled) (\d+) (.+)$", re.M)


def first_instance(sizes, role, per_finger):
    return next(row[0] for row in core.instances(sizes, per_finger) if row[0].startswith(f"x{role}_"))


def wiring_caps(wiring, digits=4):
    """Capacitor lines for the wiring of the X nodes and outputs of core x1, in fF."""
    wiring = wiring or {}
    return "".join(f"c{name} {a} {b} {value:.{digits}f}f\n" for name, a, b, value in (
        ("x1", "x1.x1", "0", wiring.get("x_ground", 0)), ("x2", "x1.x2", "0", wiring.get("x_ground", 0)),
        ("xx", "x1.x1", "x1.x2", wiring.get("x_couple", 0)),
        ("o1", "outp", "0", wiring.get("out_ground", 0)), ("o2", "outm", "0", wiring.get("out_ground", 0)),
        ("oo", "outp", "outm", wiring.get("out_couple", 0))) if value)


def stimulus(ibias_ua, wiring=None, vdd=1.2, vicm=VICM):
    caps = wiring_caps(wiring)
    return (f"vdd vdd 0 {vdd}\nvss vss 0 0\nib vdd ibias {ibias_ua}u\nvcm cm 0 {vicm}\n"
            f"vin in 0 dc 0 ac 1\nep inp cm in 0 0.5\nem inm cm in 0 -0.5\n"
            f"ven en 0 {vdd}\nvenb enb 0 0\n"
            f"x1 outp outm inp inm en enb ibias vdd vss ifamp\n"
            f"c1 outp 0 {CLOAD}\nc2 outm 0 {CLOAD}\n{caps}")


def figures_deck(sizes, process, temp, per_finger=False, wiring=None, vdd=1.2, resistor="res_typ"):
    """Operating point in both states, gain, -3 dB frequency and noise of the core at one corner."""
    lines = ["ifamp core at one corner", spice.header(process, temp, vdd, resistor).rstrip(),
             ".include core.cir",
             stimulus(sizes["ibias_ua"], wiring, vdd).rstrip(), ".control", "op",
             "let enabled_ma = -i(vdd) * 1e3", 'echo "enabled_ma = $&enabled_ma"']
    names = []
    for state, roles in (("enabled", ENABLED_ON), ("disabled", DISABLED_ON)):
        if state == "disabled":
            lines += ["alter ven dc=0", f"alter venb dc={vdd}", "op",
                      "let disabled_ma = -i(vdd) * 1e3", 'echo "disabled_ma = $&disabled_ma"']
        for role in roles:
            inst = first_instance(sizes, role, per_finger)
            name = f"margin_{state}_{role}"
            names.append(name)
            lines += [f"let {name} = {core.probe(inst, 'vds')} - {core.probe(inst, 'vdss')}",
                      f'echo "{name} = ${name}"'.replace("$", "$&")]
    lines += [f"alter ven dc={vdd}", "alter venb dc=0",
              "ac dec 50 1e8 2e10", "let g = db(v(outp) - v(outm))",
              "meas ac gain_db find g at=1e9", "meas ac flat_db find g at=1e8",
              "meas ac f3db_hz when g=flat_db-3 fall=1",
              "noise v(outp,outm) vin lin 3 0.5e9 1.5e9", "setplot previous",
              "let vn = inoise_spectrum * 1e9", "let noise_nv = vn[1]", 'echo "noise_nv = $&noise_nv"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n", ["enabled_ma", "disabled_ma", "gain_db", "f3db_hz", "noise_nv"] + names


def corner_figures(sizes, process, temp, folder, per_finger=False, wiring=None, resistor="res_typ"):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "core.cir"), "w") as handle:
        handle.write(core.netlist(sizes, per_finger))
    deck, names = figures_deck(sizes, process, temp, per_finger, wiring, resistor=resistor)
    return spice.run(deck, folder, names)


def spread_deck(ibias_ua, process, temp, seeds, vdd=1.2, vicm=VICM):
    models = os.path.join(spice.kit(), "models")
    lines = ["ifamp core mismatch seeds",
             f".lib {models}/cornerMOSlv.lib mos_{process}_mismatch",
             f".lib {models}/cornerRES.lib res_typ_mismatch", f".temp {temp}", ".include core.cir",
             stimulus(ibias_ua, None, vdd, vicm).rstrip(), ".control"]
    for seed in seeds:
        lines += [f"setseed {seed}", "reset"]
        for state, en, enb in (("enabled", vdd, 0), ("disabled", 0, vdd)):
            lines += [f"alter ven dc={en}", f"alter venb dc={enb}",
                      f"ac lin {BAND_POINTS} {BAND[0]} {BAND[1]}",
                      "let a = mag(v(outp))", "let b = mag(v(outm))",
                      f'echo "{state} {seed} $&a $&b"']
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _spread_chunk(args):
    netlist, ibias_ua, process, temp, seeds, folder, vicm = args
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "core.cir"), "w") as handle:
        handle.write(netlist)
    spice.run(spread_deck(ibias_ua, process, temp, seeds, vicm=vicm), folder, [])
    with open(os.path.join(folder, "run.sp.out")) as handle:
        return parse_spread(handle.read(), seeds)


def parse_spread(text, seeds):
    """Residual of each seed: the largest disabled-to-enabled gain ratio over the band, at each output."""
    found = {}
    for state, seed, values in LINE.findall(text.replace('"', "")):
        numbers = [float(value) for value in values.split()]
        if len(numbers) != 2 * BAND_POINTS:
            raise RuntimeError(f"seed {seed}: {len(numbers)} magnitudes, {2 * BAND_POINTS} expected")
        found[state, int(seed)] = np.array(numbers).reshape(2, BAND_POINTS)
    residuals = []
    for seed in seeds:
        if ("enabled", seed) not in found or ("disabled", seed) not in found:
            raise RuntimeError(f"seed {seed} gave no result")
        ratio = found["disabled", seed] / found["enabled", seed]
        residuals.append(ratio.max(axis=1))
    return residuals


def spread(netlist, ibias_ua, process, temp, seeds, folder, jobs=1, chunk=50, vicm=VICM):
    """Residual at OUTP and OUTM of every seed for a core subcircuit ifamp, in chunks of seeds."""
    seeds = list(seeds)
    parts = [seeds[i:i + chunk] for i in range(0, len(seeds), chunk)]
    tasks = [(netlist, ibias_ua, process, temp, part, os.path.join(folder, f"seeds_{part[0]}"), vicm)
             for part in parts]
    if jobs > 1:
        with ProcessPoolExecutor(jobs) as pool:
            results = list(pool.map(_spread_chunk, tasks))
    else:
        results = [_spread_chunk(task) for task in tasks]
    return np.array([row for result in results for row in result])


def summary(residuals):
    """Worst, median and 3.5-sigma isolation in dB, each output and the worse of the two.

    The residual has no mean without mismatch, so its standard deviation is
    taken about zero (the root mean square over the seeds).
    """
    def db(ratio):
        return -20 * math.log10(ratio)

    columns = {"outp": residuals[:, 0], "outm": residuals[:, 1], "worse": residuals.max(axis=1)}
    return {name: {"worst_db": db(values.max()), "median_db": db(float(np.median(values))),
                   "sigma35_db": db(3.5 * float(np.sqrt(np.mean(values ** 2))))}
            for name, values in columns.items()}
