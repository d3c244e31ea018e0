# ============================================================================
# azot/noise.py   Hold noise by device group from ngspice .noise
# ============================================================================
"""Integrated output noise of each device, summed into device groups.

ngspice prints the integrated noise of every generator after a .noise run
with a summary count. A MOS device's total is onoise_total.m.PATH.mMODEL and
a resistor element's onoise_total_r.PATH.rNAME, where PATH is the instance
path (xota.xm5). Totals are in V rms and add as squares.
"""

import math
import re

MOS_TOTAL      = re.compile(r"^onoise_total\.m\.(?P<path>.+)\.m[a-z0-9_]+$")
RESISTOR_TOTAL = re.compile(r"^onoise_total_r\.(?P<path>.+)\.r[a-z0-9]+$")
LINE           = re.compile(r"^(\S+)\s*=\s*(\S+)$")

# Roles inside azot_ota, by the nets at a device's gate or drain
OTA_GATES  = (("pair", {"inp", "inn"}),
              ("sinks", {"cmfb"}),
              ("ncascodes", {"boostp", "boostn"}),
              ("pcascodes", {"pcasp", "pcasn"}))
OTA_DRAINS = (("tail", {"tail"}),
              ("psources", {"upperp", "uppern"}),
              ("boosters", {"boostp", "boostn", "auxmirp", "auxmirn", "auxtailp", "auxtailn"}),
              ("cascodeboost", {"sensep", "sensen", "pcasp", "pcasn"}),
              ("replica", {"repmid", "cmref", "repfold"}))
OTA_RESISTORS = "otaresistors"
OTA_REST      = "otabias"

# Other cells of the hold network, by instance
CELLS = {"xcmfb": "cmfb", "xdac": "dac", "xtop": "switches", "xbias": "bias"}
OTHER = "other"


class NoiseError(ValueError):
    """A noise listing or netlist that cannot be read."""


def read_devices(text):
    """Total and per-device noise power in V^2 from ngspice's 'print all'."""
    total = None
    devices = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise NoiseError(f"'{line.strip()}' holds no number") from None
        if not math.isfinite(number) or number < 0:
            raise NoiseError(f"'{line.strip()}' is not a noise figure")
        if name == "onoise_total":
            total = number ** 2
            continue
        found = MOS_TOTAL.match(name) or RESISTOR_TOTAL.match(name)
        if found:
            path = found.group("path").lower()
            devices[path] = devices.get(path, 0.0) + number ** 2
    if total is None:
        raise NoiseError("the listing holds no onoise_total")
    if not devices:
        raise NoiseError("the listing holds no device noise")
    if sum(devices.values()) > total * 1.001:
        raise NoiseError("the devices add up to more than the total noise")
    return total, devices


def ota_roles(netlist):
    """Role of each device of azot_ota, by instance name in lower case."""
    lines = []
    inside = False
    for raw in netlist.splitlines():
        words = raw.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == "azot_ota"
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword == "+" or raw.startswith("+"):
            if lines:
                lines[-1] += " " + raw.lstrip("+ ")
            continue
        lines.append(raw.strip())
    roles = {}
    for line in lines:
        words = line.split()
        model = next((word for word in words[1:] if "sky130_fd_pr__" in word), "")
        if words[0][0].lower() not in "xmr" or not model:
            continue
        if "__res_" in model:
            roles[words[0].lower()] = OTA_RESISTORS
            continue
        drain, gate = words[1].lower(), words[2].lower()
        role = next((name for name, nets in OTA_GATES if gate in nets), None)
        role = role or next((name for name, nets in OTA_DRAINS if drain in nets), None)
        roles[words[0].lower()] = role or OTA_REST
    if not roles:
        raise NoiseError("the netlist holds no azot_ota with devices")
    return roles


def groups(total, devices, roles, ota="xota"):
    """Noise power of each group, with the rest of the total as 'other'."""
    powers = {}
    for path, power in devices.items():
        instance, _, device = path.partition(".")
        if instance == ota:
            role = roles.get(device.split(".")[0])
            if role is None:
                raise NoiseError(f"{path} is not a device of azot_ota")
        else:
            role = CELLS.get(instance) or OTHER
        powers[role] = powers.get(role, 0.0) + power
    powers[OTHER] = powers.get(OTHER, 0.0) + max(total - sum(devices.values()), 0.0)
    return powers
