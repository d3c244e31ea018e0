#!/usr/bin/env python3
# ============================================================================
# bench/logic.py   Icarus benches of azot_ctrl
# ============================================================================
import os
import re
import shutil
import subprocess
import sys

DESIGN = ["rtl/azot_ctrl.sv"]

# Each bench must print its figures and a nonzero count of what it checked.
BENCHES = [
    {"top": "azot_ctrl_tb", "file": "rtl/azot_ctrl_tb.sv",
     "figures": ["failures"], "count": "checks"},
    {"top": "azot_ctrl_reset_tb", "file": "rtl/azot_ctrl_reset_tb.sv",
     "figures": ["unknown_outputs"], "count": "samples"},
]

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        sys.stderr.write(text)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")

    folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    os.makedirs(folder, exist_ok=True)
    root = os.getcwd()

    totals = {}
    for bench in BENCHES:
        top = bench["top"]
        sources = [os.path.join(root, name) for name in DESIGN + [bench["file"]]]
        for source in sources:
            if not os.path.isfile(source):
                fail(f"missing source {source}")

        # Compile and run
        image = os.path.join(folder, f"{top}.vvp")
        if os.path.exists(image):
            os.remove(image)
        run(["iverilog", "-g2012", "-s", top, "-o", image] + sources,
            os.path.join(folder, f"{top}.compile.log"))
        if not os.path.isfile(image):
            fail(f"iverilog wrote no {image}")
        text = run(["vvp", "-n", image], os.path.join(folder, f"{top}.log"))

        # Figures
        found = figures_of(text)
        for name in bench["figures"] + [bench["count"]]:
            if name not in found:
                fail(f"{top} printed no '{name} = N' line")
            if not re.fullmatch(r"\d+", found[name]):
                fail(f"{top} printed '{name} = {found[name]}', not a count")
        if int(found[bench["count"]]) == 0:
            fail(f"{top} checked nothing ({bench['count']} = 0)")
        for name in bench["figures"]:
            totals[name] = totals.get(name, 0) + int(found[name])

    print(f"failures = {totals['failures']}")
    print(f"unknown_outputs = {totals['unknown_outputs']}")


if __name__ == "__main__":
    main()
