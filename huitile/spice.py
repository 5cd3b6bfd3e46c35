import os
import re
import subprocess

CORNERS = [("tt", 27), ("ss", -40), ("ss", 125), ("ff", -40), ("ff", 125),
           ("sf", -40), ("sf", 125), ("fs", -40), ("fs", 125)]
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)", re.M)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESISTOR_CORNERS = ("res_typ", "res_bcs", "res_wcs")
# ngspice 45 starts two OpenMP threads for the OSDI models whatever
# OMP_NUM_THREADS says. Only this line in .spiceinit holds it to one.
SINGLE_THREAD = "set num_threads=1"


def kit():
    root = os.environ.get("PDK_ROOT")
    folder = os.path.join(root or "", "ihp-sg13g2", "libs.tech", "ngspice")
    if not root or not os.path.isdir(folder):
        raise RuntimeError("PDK_ROOT holds no ihp-sg13g2 ngspice set-up")
    return folder


def header(process, temp, vdd=1.2, resistor="res_typ"):
    """Model, temperature and supply lines of one transistor corner and one resistor corner."""
    if process not in PROCESSES:
        raise ValueError(f"no transistor corner {process!r}; the kit has {', '.join(PROCESSES)}")
    if resistor not in RESISTOR_CORNERS:
        raise ValueError(f"no resistor corner {resistor!r}; the kit has {', '.join(RESISTOR_CORNERS)}")
    models = os.path.join(kit(), "models")
    return (f".lib {models}/cornerMOSlv.lib mos_{process}\n"
            f".lib {models}/cornerRES.lib {resistor}\n"
            f".temp {temp}\n.param vdd={vdd}\n")


def run(deck, folder, names, file="run.sp", osdi=()):
    """Runs a deck single-threaded in its folder and returns the named figures it printed.

    osdi names compiled models that the run loads besides the kit's.
    """
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(kit(), ".spiceinit")) as handle:
        init = handle.read()
    extra = "".join(f"osdi '{os.path.abspath(path)}'\n" for path in osdi)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(init.rstrip("\n") + f"\n{extra}{SINGLE_THREAD}\n")
    with open(os.path.join(folder, file), "w") as handle:
        handle.write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", file], cwd=folder, capture_output=True, text=True,
                            env=env)
    with open(os.path.join(folder, file + ".out"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    printed = dict(FIGURE.findall(result.stdout))
    missing = [name for name in names if name not in printed]
    if result.returncode or missing:
        raise RuntimeError(f"{folder}/{file}: ngspice exited {result.returncode} and printed no "
                           f"{', '.join(missing) or 'error-free run'}")
    try:
        return {name: float(printed[name]) for name in names}
    except ValueError:
        raise RuntimeError(f"{folder}/{file}: a figure of {names} is not a number") from None


def bench(path, netlists, process, temp, folder, names, vdd=1.2, resistor="res_typ", params=None, osdi=()):
    """A bench deck run on the given subcircuit files at one corner, as signoff runs it.

    params override the deck's own .param values (ngspice keeps the last
    definition of a parameter).
    """
    with open(path) as handle:
        title, _, body = handle.read().partition("\n")
    includes = "".join(f".include {os.path.abspath(netlist)}\n" for netlist in netlists)
    if params:
        overrides = "".join(f".param {name}={value}\n" for name, value in params.items())
        cut = re.search(r"^\.(control|end)\b", body, re.M | re.I)
        if not cut:
            raise ValueError(f"{path}: no .control or .end to place the parameters before")
        body = body[:cut.start()] + overrides + body[cut.start():]
    return run(f"{title}\n{header(process, temp, vdd, resistor)}{includes}{body}", folder, names, osdi=osdi)
