# ============================================================================
# tests/test_noise.py   Hold noise by device group
# ============================================================================
import math

import pytest

from azot import noise

LISTING = """\
inoise_total = 2.7e+06
onoise_total = 5.000000e-04
onoise_total.m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt = 3.000000e-04
onoise_total.m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.id = 2.900000e-04
onoise_total.m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf = 7.000000e-05
onoise_total.m.xota.xm4.msky130_fd_pr__nfet_01v8 = 2.000000e-04
onoise_total.m.xota.xm4.msky130_fd_pr__nfet_01v8.id = 2.000000e-04
onoise_total_r.xota.xr1.rbody = 1.000000e-04
onoise_total_r.xota.xr1.rbody_thermal = 1.000000e-04
onoise_total.m.xcmfb.xm3.msky130_fd_pr__nfet_01v8 = 1.000000e-04
"""

NETLIST = """\
.subckt azot_cmfb a b
XM3 a b b b sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
.subckt azot_ota inp inn outp outn cmfb cmref ibias vdd vss
XM1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=96 nf=8
+ ad=1 as=1
XM4 foldp cmfb source vss sky130_fd_pr__nfet_01v8 L=0.5 W=105 nf=35
XR1 source vss vss sky130_fd_pr__res_high_po_0p35 L=4 mult=1
XM10 upperp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=648
XM6 outp boostp foldp vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=560
XM8 outp pcasp upperp vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=896
XM24 boostp foldp auxtailp auxtailp sky130_fd_pr__pfet_01v8 L=1 W=40
XM28 auxtailp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=36
XM37 pcasp sensep vss vss sky130_fd_pr__nfet_01v8 L=1 W=2
XM35 sensep vcp upperp vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5
XM23 repfold cmref repsrc vss sky130_fd_pr__nfet_01v8 L=0.5 W=30
XM12 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4
C1 outp vss 20f m=1
.ends
"""


def test_device_totals_add_as_powers():
    total, devices = noise.read_devices(LISTING)
    assert total == pytest.approx(25e-8)
    assert devices == pytest.approx({"xota.xm1": 9e-8, "xota.xm4": 4e-8, "xota.xr1": 1e-8,
                                     "xcmfb.xm3": 1e-8})


def test_roles_follow_the_nets():
    roles = noise.ota_roles(NETLIST)
    assert roles == {"xm1": "pair", "xm4": "sinks", "xr1": "otaresistors", "xm10": "psources",
                     "xm6": "ncascodes", "xm8": "pcascodes", "xm24": "boosters",
                     "xm28": "boosters", "xm37": "cascodeboost", "xm35": "cascodeboost",
                     "xm23": "replica", "xm12": "otabias"}


def test_groups_keep_the_rest_as_other():
    total, devices = noise.read_devices(LISTING)
    powers = noise.groups(total, devices, noise.ota_roles(NETLIST))
    assert powers == pytest.approx({"pair": 9e-8, "sinks": 4e-8, "otaresistors": 1e-8,
                                    "cmfb": 1e-8, "other": 10e-8})
    assert math.sqrt(sum(powers.values())) == pytest.approx(5e-4)


def test_device_not_in_the_ota_fails():
    total, devices = noise.read_devices(LISTING)
    roles = noise.ota_roles(NETLIST)
    del roles["xm4"]
    with pytest.raises(noise.NoiseError):
        noise.groups(total, devices, roles)


@pytest.mark.parametrize("text", [
    LISTING.replace("onoise_total = 5.000000e-04\n", ""),
    LISTING.replace("= 3.000000e-04", "= nan"),
    LISTING.replace("= 3.000000e-04", "= three"),
    LISTING.replace("onoise_total = 5.000000e-04", "onoise_total = 3.000000e-04"),
    "onoise_total = 5.0e-04\n",
    "",
])
def test_garbled_listing_fails(text):
    with pytest.raises(noise.NoiseError):
        noise.read_devices(text)


def test_netlist_without_ota_fails():
    with pytest.raises(noise.NoiseError):
        noise.ota_roles(NETLIST.replace("azot_ota", "azot_other"))
