#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.getcwd())

from blocks.ifamp import VICM  # noqa: E402
from huitile import spice  # noqa: E402
from scripts.sizing import revision  # noqa: E402

MODEL = "va/ifamp.va"
PARAMETERS = "va/ifamp_tt.va"
OSDI = "build/va/ifamp.osdi"
WRAPPER = "build/va/ifamp.spice"
BLOCK = "build/signoff/ifamp/netlists/ifamp.spice"
TOGGLE_LOG = "build/signoff/ifamp/spec/toggle/tt/post.log"
IBIAS = 91e-6
CLOAD = 50e-15
ENABLED_POINTS = (1e6, 0.5e9, 1e9, 2e9)
DISABLED_POINTS = (0.5e9, 1e9, 2e9)
# the model against the block at tt
GAIN_DB = 0.5
GAIN_DEGREES = 5.0
BANDWIDTH = 0.10
ISOLATION_DB = 1.0
RESIDUAL_DEGREES = 20.0
NOISE = 0.10
CURRENT = 0.02
COMMON_MODE_MV = 5.0
WRAPPER_TEXT = """* the Verilog-A model of the IF amplifier as the subcircuit that the benches call
.model ifamp_model ifamp_va
.subckt ifamp INP INM OUTP OUTM EN ENB IBIAS VDD VSS
Nmodel INP INM OUTP OUTM EN ENB IBIAS VDD VSS ifamp_model
.ends ifamp
"""


def _label(tag, node, frequency):
    """The name a figure of the characterisation deck is printed under, as on_v_outp_1e09."""
    return re.sub(r"[^A-Za-z0-9_]", "_", f"{tag}_{node}_{frequency:.0e}".replace("+", ""))


def _ac(tag, frequency, nodes):
    lines = [f"ac lin 1 {frequency:g} {frequency:g}"]
    for node in nodes:
        name = _label(tag, node.replace("(", "_").replace(")", ""), frequency)
        for part in ("re", "im"):
            function = "real" if part == "re" else "imag"
            lines += [f"let {name}_{part} = {function}({node})", f'echo "{name}_{part} = $&{name}_{part}"']
    return lines


def deck_body():
    """The characterisation deck: operating points, responses and output impedance in both states."""
    control = ["op", "let vocm_on = (v(outp) + v(outm)) / 2", 'echo "vocm_on = $&vocm_on"',
               "let vbias = v(ibias)", 'echo "vbias = $&vbias"', "let supply_on = -i(vdd)",
               'echo "supply_on = $&supply_on"']
    for frequency in ENABLED_POINTS:
        control += _ac("on", frequency, ["v(outp)", "v(outm)", "i(vip)"])
    control += ["alter ib dc=100u", "op", "let vbias2 = v(ibias)", 'echo "vbias2 = $&vbias2"',
                "alter ib dc=91u", "alter vip acmag=0", "alter vim acmag=0", "alter iod acmag=1"]
    for frequency in (1e6, 1e9):
        control += _ac("z", frequency, ["v(outp)", "v(outm)"])
    control += ["alter iod acmag=0", "alter vip acmag=0.5", "alter vim acmag=0.5",
                "alter een gain=0", "alter eenb gain=1", "op",
                "let vocm_off = (v(outp) + v(outm)) / 2", 'echo "vocm_off = $&vocm_off"']
    for frequency in DISABLED_POINTS:
        control += _ac("off", frequency, ["v(outp)", "v(outm)"])
    return (f".param ibias=91u vicm={VICM} cload=50f\n"
            "xdut inp inm outp outm en enb ibias vdd 0 ifamp\n"
            "vdd vdd 0 {vdd}\nib vdd ibias {ibias}\nvcm cm 0 {vicm}\n"
            "vip inp cm dc 0 ac 0.5\nvim inm cm dc 0 ac 0.5 180\n"
            "c1 outp 0 {cload}\nc2 outm 0 {cload}\niod outm outp dc 0 ac 0\n"
            "een en 0 vdd 0 1\neenb enb 0 vdd 0 0\n"
            ".control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n")


def names():
    found = ["vocm_on", "vbias", "supply_on", "vbias2", "vocm_off"]
    for tag, points, nodes in (("on", ENABLED_POINTS, ("v_outp", "v_outm", "i_vip")),
                               ("z", (1e6, 1e9), ("v_outp", "v_outm")),
                               ("off", DISABLED_POINTS, ("v_outp", "v_outm"))):
        for frequency in points:
            for node in nodes:
                found += [f"{_label(tag, node, frequency)}_re", f"{_label(tag, node, frequency)}_im"]
    return found


def characterise(netlists, folder, osdi=()):
    """The block's responses at tt: complex values by (tag, node, frequency) and the operating figures."""
    deck = f"characterisation of the IF amplifier at tt\n{spice.header('tt', 27)}"
    deck += "".join(f".include {os.path.abspath(path)}\n" for path in netlists) + deck_body()
    printed = spice.run(deck, folder, names(), osdi=osdi)
    values = {}
    for name, value in printed.items():
        match = re.match(r"(on|z|off)_(v_outp|v_outm|i_vip)_(\w+)_(re|im)$", name)
        if match:
            tag, node, frequency, part = match.groups()
            key = (tag, node, float(frequency.replace("e", "e+")) if "e-" not in frequency else float(frequency))
            values[key] = values.get(key, 0) + (value if part == "re" else 1j * value)
        else:
            values[name] = value
    return values


def turnoff_ns(path=TOGGLE_LOG):
    """The turn-off time of the toggle bench in signoff's run at tt."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no toggle bench log at {path}; run signoff run signoff/ifamp.toml first")
    with open(path) as handle:
        found = re.search(r"^turnoff_ns = (\S+)", handle.read(), re.M)
    if not found:
        raise ValueError(f"{path} prints no turnoff_ns")
    return float(found.group(1))


def fit(values, noise_nv, supply_ma, turnoff):
    """The model's parameters at tt from the block's characterisation."""
    def at(tag, node, frequency):
        return values[(tag, node, frequency)]

    low, band = 1e6, 1e9
    z_low = (at("z", "v_outp", low) - at("z", "v_outm", low)) / 2
    z_band = (at("z", "v_outp", band) - at("z", "v_outm", band)) / 2
    rout = z_low.real
    omega = 2 * math.pi * band
    total = (1 / z_band).imag / omega
    cout = total - CLOAD
    if rout <= 0 or cout <= 0:
        raise ValueError(f"the output impedance gives rout {rout:g} ohm and cout {cout:g} F")
    gain_low = at("on", "v_outp", low) - at("on", "v_outm", low)
    sense = 1.0 if gain_low.real > 0 else -1.0
    gm = abs(gain_low) / rout
    load = rout / (1 + 1j * omega * rout * total)
    gain_band = at("on", "v_outp", band) - at("on", "v_outm", band)
    # the rest of the response at 1 GHz is one pole (magnitude) and an all-pass (the excess phase)
    rest = gain_band / (sense * gm * load)
    if abs(rest) >= 1:
        raise ValueError(f"the gain at 1 GHz ({abs(gain_band):g}) is not below the output pole's")
    tau = math.sqrt(1 / abs(rest) ** 2 - 1) / omega
    excess = -cmath.phase(rest) - math.atan(omega * tau)
    delay = max(0.0, math.tan(excess / 2) / omega)
    # each residual g p + j w c, p being the first pole, fitted in complex values at 0.5 and
    # 2 GHz to the block's ratio of disabled to enabled output
    residuals = {}
    for node, side in (("v_outp", 1.0), ("v_outm", -1.0)):
        rows, targets = [], []
        for frequency in (0.5e9, 2e9):
            w = 2 * math.pi * frequency
            first = 1 / (1 + 1j * w * tau)
            shaped = first * (1 - 1j * w * delay) / (1 + 1j * w * delay)
            ratio = at("off", node, frequency) / at("on", node, frequency)
            target = ratio * side * sense * 0.5 * gm * shaped
            rows += [[first.real, 0.0], [first.imag, w]]
            targets += [target.real, target.imag]
        (g, c), *_ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(targets), rcond=None)
        residuals[node] = (float(g), float(c))
    cin = abs(at("on", "i_vip", band).imag) / (omega * 0.5)
    rbias = (values["vbias2"] - values["vbias"]) / (100e-6 - IBIAS)
    return {"GM": gm, "ROUT": rout, "COUT": cout, "TAU": tau, "DELAY": delay, "SENSE": sense,
            "GRES_P": residuals["v_outp"][0], "CRES_P": residuals["v_outp"][1],
            "GRES_M": residuals["v_outm"][0], "CRES_M": residuals["v_outm"][1],
            "CIN": cin, "VN": noise_nv * 1e-9, "IDD": supply_ma * 1e-3 - IBIAS,
            "VBIAS": values["vbias"], "RBIAS": rbias,
            "VOCM_ON": values["vocm_on"], "VOCM_OFF": values["vocm_off"],
            # a first-order lag falls to 10 % in ln 10 of its time constants
            "TAU_SWITCH": turnoff * 1e-9 / math.log(10)}


def parameters_text(parameters, source):
    lines = [f"// Generated by scripts/va_model.py (make va-params) at {revision()}, from the runs at tt on",
             f"// {source}: the characterisation deck of that script and the noise and current benches.",
             "// Change the block and run it again, not this file."]
    for name, value in parameters.items():
        lines.append(f"`define IFAMP_{name} {value:.6g}")
    return "\n".join(lines) + "\n"


def compile_model(source, out):
    """Compiles a Verilog-A file with OpenVAF; a missing compiler or a failed build is an error."""
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    if os.path.exists(out):
        os.remove(out)
    try:
        result = subprocess.run(["openvaf", os.path.basename(source), "-o", os.path.abspath(out)],
                                cwd=os.path.dirname(os.path.abspath(source)), capture_output=True, text=True,
                                timeout=300)
    except FileNotFoundError:
        raise RuntimeError("openvaf is not installed; the Verilog-A view needs it") from None
    if result.returncode or not os.path.isfile(out):
        raise RuntimeError(f"openvaf could not build {source}: {(result.stdout + result.stderr).strip()[-600:]}")
    return out


def write_wrapper(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write(WRAPPER_TEXT)
    return path


def benches(netlists, folder, osdi=()):
    """The noise and current benches and the ac bench's -3 dB frequency on a netlist at tt."""
    found = {}
    for deck, wanted in (("benches/ac.sp", ["gain_db", "f3db_ghz"]), ("benches/noise.sp", ["vn_nv"]),
                         ("benches/current.sp", ["enabled_ma", "disabled_ma"]),
                         ("benches/isolation.sp", ["outp_db", "outm_db"])):
        found.update(spice.bench(deck, netlists, "tt", 27, os.path.join(folder, os.path.basename(deck)[:-3]),
                                 wanted, osdi=osdi))
    return found


def isolation(values, node, frequency):
    return 20 * math.log10(abs(values[("on", node, frequency)]) / abs(values[("off", node, frequency)]))


def compare(model, block, model_figures, block_figures):
    """Each comparison of the model with the block at tt as (name, model, block, verdict line or None)."""
    rows = []

    def row(name, mine, theirs, miss):
        rows.append((name, mine, theirs, miss))

    gain_m = model[("on", "v_outp", 1e9)] - model[("on", "v_outm", 1e9)]
    gain_b = block[("on", "v_outp", 1e9)] - block[("on", "v_outm", 1e9)]
    decibels = 20 * math.log10(abs(gain_m) / abs(gain_b))
    degrees = math.degrees(cmath.phase(gain_m / gain_b))
    row("gain at 1 GHz (dB)", 20 * math.log10(abs(gain_m)), 20 * math.log10(abs(gain_b)), abs(decibels) > GAIN_DB)
    row("phase at 1 GHz (deg)", math.degrees(cmath.phase(gain_m)), math.degrees(cmath.phase(gain_b)),
        abs(degrees) > GAIN_DEGREES)
    row("-3 dB frequency (GHz)", model_figures["f3db_ghz"], block_figures["f3db_ghz"],
        abs(model_figures["f3db_ghz"] / block_figures["f3db_ghz"] - 1) > BANDWIDTH)
    for node in ("v_outp", "v_outm"):
        output = node[2:].upper()
        for frequency in DISABLED_POINTS:
            mine, theirs = isolation(model, node, frequency), isolation(block, node, frequency)
            row(f"isolation {output} at {frequency / 1e9:g} GHz (dB)", mine, theirs, abs(mine - theirs) > ISOLATION_DB)
            turn = math.degrees(cmath.phase(model[("off", node, frequency)] / block[("off", node, frequency)]))
            row(f"phase of {output} disabled at {frequency / 1e9:g} GHz against the block's (deg)", turn, 0.0,
                abs(turn) > RESIDUAL_DEGREES)
    row("input noise (nV/rtHz)", model_figures["vn_nv"], block_figures["vn_nv"],
        abs(model_figures["vn_nv"] / block_figures["vn_nv"] - 1) > NOISE)
    for state in ("enabled", "disabled"):
        mine, theirs = model_figures[f"{state}_ma"], block_figures[f"{state}_ma"]
        row(f"current {state} (mA)", mine, theirs, abs(mine / theirs - 1) > CURRENT)
    for state in ("on", "off"):
        mine, theirs = model[f"vocm_{state}"], block[f"vocm_{state}"]
        row(f"output common mode {'enabled' if state == 'on' else 'disabled'} (V)", mine, theirs,
            abs(mine - theirs) * 1e3 > COMMON_MODE_MV)
    return rows


TURNOFF_DECK = """.param ibias=91u vicm={vicm} cload=50f
xdut inp inm outp outm en enb ibias vdd 0 ifamp
vdd vdd 0 {{vdd}}
ib vdd ibias {{ibias}}
vcm cm 0 {{vicm}}
vin in 0 dc 10m
ep inp cm in 0 0.5
em inm cm in 0 -0.5
c1 outp 0 {{cload}}
c2 outm 0 {{cload}}
vlogic_en logic_en 0 pwl(0 1 1.95n 1 2.05n 0)
vlogic_enb logic_enb 0 pwl(0 0 1.95n 0 2.05n 1)
een en 0 logic_en 0 {{vdd}}
eenb enb 0 logic_enb 0 {{vdd}}
.control
set num_threads=1
tran 1p 6n
let out = v(outp) - v(outm)
let first = out[0]
let last = out[length(out) - 1]
let edge = last + 0.1 * (first - last)
meas tran crossing when out=edge cross=1
let turnoff_ns = (crossing - 2n) * 1e9
echo "turnoff_ns = $&turnoff_ns"
.endc
.end
"""
TURNOFF = 0.20
# copies of the model with a deliberate fault, each of which the check must see
MUTANTS = {
    "gain sign reversed": ("parameter real sense = `IFAMP_SENSE;", "parameter real sense = -`IFAMP_SENSE;"),
    "residuals exchanged": ("gres_p * V(pole) + ddt(cres_p * vd)", "gres_m * V(pole) + ddt(cres_m * vd)",
                            "gres_m * V(pole) + ddt(cres_m * vd));\n", "gres_p * V(pole) + ddt(cres_p * vd));\n"),
    "EN sense reversed": ("parameter real en_sense = 1.0;", "parameter real en_sense = -1.0;"),
}


def model_turnoff(folder, osdi):
    deck = f"turn-off of the Verilog-A model\n{spice.header('tt', 27)}.include {os.path.abspath(WRAPPER)}\n"
    deck += TURNOFF_DECK.format(vicm=VICM)
    return spice.run(deck, folder, ["turnoff_ns"], osdi=osdi)["turnoff_ns"]


def mutant(text, name):
    edits = MUTANTS[name]
    if name == "residuals exchanged":
        first, second = edits[0], edits[1]
        if first not in text or second not in text:
            raise ValueError(f"{MODEL} has no residual lines to exchange")
        return text.replace(first, "@@").replace(second, first).replace("@@", second)
    if edits[0] not in text:
        raise ValueError(f"{MODEL} has no line {edits[0]!r} for the copy with the {name}")
    return text.replace(edits[0], edits[1])


def judge(source, folder, block, block_figures, block_turnoff):
    """The comparison rows of one model file against the block."""
    osdi = compile_model(source, os.path.join(folder, "ifamp.osdi"))
    write_wrapper(WRAPPER)
    model = characterise([WRAPPER], os.path.join(folder, "characterise"), osdi=[osdi])
    figures = benches([WRAPPER], os.path.join(folder, "benches"), osdi=[osdi])
    rows = compare(model, block, figures, block_figures)
    mine = model_turnoff(os.path.join(folder, "turnoff"), [osdi])
    rows.append(("turn-off time (ns)", mine, block_turnoff, abs(mine / block_turnoff - 1) > TURNOFF))
    return rows


def check(folder):
    """The model against signoff's extracted block at tt, and its faulty copies, which must each fail."""
    block = characterise([BLOCK], os.path.join(folder, "block", "characterise"))
    block_figures = benches([BLOCK], os.path.join(folder, "block", "benches"))
    block_turnoff = turnoff_ns()
    rows = judge(MODEL, os.path.join(folder, "model"), block, block_figures, block_turnoff)
    with open(MODEL) as handle:
        text = handle.read()
    caught = {}
    for name in MUTANTS:
        copy = os.path.join(folder, name.replace(" ", "_"), "va")
        os.makedirs(copy, exist_ok=True)
        with open(os.path.join(copy, "ifamp.va"), "w") as handle:
            handle.write(mutant(text, name))
        with open(PARAMETERS) as source, open(os.path.join(copy, "ifamp_tt.va"), "w") as target:
            target.write(source.read())
        missed = judge(os.path.join(copy, "ifamp.va"), os.path.dirname(copy), block, block_figures, block_turnoff)
        caught[name] = [row[0] for row in missed if row[3]]
    return rows, caught


def main():
    parser = argparse.ArgumentParser(description="The Verilog-A model of the IF amplifier: its parameters at tt "
                                                 "and its check against signoff's extracted block")
    parser.add_argument("action", choices=("params", "build", "check"))
    parser.add_argument("--out", default="build/va")
    args = parser.parse_args()
    try:
        if args.action == "build":
            compile_model(MODEL, OSDI)
            write_wrapper(WRAPPER)
            print(f"{OSDI}: built from {MODEL}")
            return 0
        if args.action == "params":
            block = characterise([BLOCK], os.path.join(args.out, "params", "characterise"))
            figures = benches([BLOCK], os.path.join(args.out, "params", "benches"))
            parameters = fit(block, figures["vn_nv"], figures["enabled_ma"], turnoff_ns())
            # the text names the commit, so it is made before the file is opened
            text = parameters_text(parameters, BLOCK)
            with open(PARAMETERS, "w") as handle:
                handle.write(text)
            print(f"{PARAMETERS}: {len(parameters)} parameters")
            return 0
        rows, caught = check(os.path.join(args.out, "check"))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"va_model.py: {error}", file=sys.stderr)
        return 1
    misses = [row for row in rows if row[3]]
    for name, mine, theirs, miss in rows:
        print(f"{'MISS' if miss else 'pass'}  {name}: model {mine:.5g}, block {theirs:.5g}")
    unseen = [name for name, found in caught.items() if not found]
    for name, found in caught.items():
        print(f"{'caught' if found else 'NOT CAUGHT'}  copy with the {name}: {', '.join(found[:3]) or 'no miss'}")
    verdict = "FAIL" if misses or unseen else "PASS"
    print(f"VA {verdict}: {len(misses)} comparisons outside their bounds, {len(unseen)} faulty copies not caught")
    return 1 if misses or unseen else 0


if __name__ == "__main__":
    sys.exit(main())
