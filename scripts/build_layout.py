import json
import os
import sys

sys.path.insert(0, os.getcwd())

from huitile import block, cells  # noqa: E402
from huitile.draw import draw  # noqa: E402

name = globals().get("cell")
if not name:
    sys.stderr.write("build_layout.py: give -rd cell=NAME\n")
    sys.exit(2)
out = globals().get("out") or f"build/gds/{name}.gds"
modules = globals().get("module")
report = os.path.join("build", "report", f"{name}.json")

# a refused build must leave no layout of an earlier one behind
for old in (out, report):
    if os.path.exists(old):
        os.remove(old)

try:
    plan = block.plan(cells.describe(name, modules.split(",") if modules else None))
except ValueError as error:
    # KLayout ends with status 0 on SystemExit with a message, so the status is set here
    message = str(error) if str(error).startswith(f"{name}:") else f"{name}: {error}"
    sys.stderr.write(f"build_layout.py: {message}\n")
    sys.exit(1)
draw(plan, out)
os.makedirs(os.path.dirname(report), exist_ok=True)
with open(report, "w") as handle:
    json.dump(plan.report, handle, indent=1, sort_keys=True)
print(f"{out}: {plan.report['width_um']} x {plan.report['height_um']} um")
