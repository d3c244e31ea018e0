# ============================================================================
# azot/ngspice.py   Batch ngspice runs of the command benches
# ============================================================================

import os
import re
import subprocess

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FIGURE    = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
ERROR     = re.compile(r"(?mi)^\s*error")


class SimulationError(RuntimeError):
    """An ngspice run that failed or reported an error."""


def run(deck, workdir, name):
    """Run deck in workdir on one thread, keep NAME.log, and return the output."""
    # Runs may share workdir, so the file is replaced whole, never rewritten
    # in place under another run's reader.
    spiceinit = os.path.join(workdir, ".spiceinit")
    partial = f"{spiceinit}.{name}"
    with open(partial, "w") as stream:
        stream.write(SPICEINIT)
    os.replace(partial, spiceinit)
    result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as stream:
        stream.write(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} in the {name} run, see {name}.log")
    if ERROR.search(output):
        raise SimulationError(f"ngspice reported an error in the {name} run, see {name}.log")
    return result.stdout


def figures(text):
    """Every number printed as 'name = value', the last one of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found
