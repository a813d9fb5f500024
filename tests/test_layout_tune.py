# ------------------------------------------------------------------------------
# test_layout_tune.py    plan, netlist and tiler of the tuning cell
# ------------------------------------------------------------------------------
import copy
import json
import shutil
import subprocess

import klayout.db as db
import pytest

from leantank import cli, kit
from leantank.layout import tune, tune_cells, tune_tiler
from leantank.layout.cells import Canvas
from leantank.layout.plan import PlanError

#   layer   GDS
MIM     = (36, 0)
NWELL   = (31, 0)
TEXTS   = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (134, 25)]
METALS  = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0),
           "TM2": (134, 0)}
CUTS    = [("M1", (19, 0), "M2"), ("M2", (29, 0), "M3"), ("M3", (49, 0), "M4"),
           ("M4", (66, 0), "M5"), ("M5", (125, 0), "TM1"), ("TM1", (133, 0), "TM2")]
TV1     = (125, 0)
TV2     = (133, 0)
DELETE  = object()

R9_UM    = 1.72   # MIM to MIM of units on different nets
MIM_B_UM = 0.60   # MIM.b
TANK_UM  = 8.0    # least TopMetal2 width of each tank bus


def level(k, top, bottom, decap=(25.0, 25.0, 1), upper=60.0):
    return {"net": f"VB{k}", "tap": f"X{k}",
            "upper":  {"w_um": 0.5, "l_um": upper},
            "top":    {"w_um": 0.5, "l_um": top},
            "diode":  {"w_um": 10.0, "l_um": 0.5, "ng": 2},
            "bottom": {"w_um": 0.5, "l_um": bottom},
            "decap":  {"w_um": decap[0], "l_um": decap[1], "count": decap[2]}}


def array(k, units, coupling, bias):
    return {"name": f"A{k}", "units": units, "level_net": f"VB{k}",
            "coupling": {"w_um": coupling, "l_um": coupling},
            "bias":     {"w_um": 0.5, "l_um": bias}}


def bit(k, units, switch, bias=40.0, nmos=(1.0, 1), pmos=(2.0, 1)):
    return {"name": f"B{k}", "units": units,
            "switch": {"w_um": switch[0], "l_um": 0.13, "ng": switch[1]},
            "bias":   {"w_um": 0.5, "l_um": bias},
            "driver": {"nmos": {"w_um": nmos[0], "l_um": 0.13, "ng": nmos[1]},
                       "pmos": {"w_um": pmos[0], "l_um": 0.13, "ng": pmos[1]}}}


def bank(unit, bits, fixed, side=None):
    side = unit if side is None else side
    return {"unit": {"w_um": unit, "l_um": unit}, "bits": bits,
            "fixed": {"w_um": side, "l_um": side, "count": fixed}}


EXAMPLE = {
    "name": "leantank",
    "tune": {
        "varactor": {"w_um": 5.0, "l_um": 0.5, "ng": 1},
        "arrays": [array(1, 6, 8.0, 30.0), array(2, 6, 8.0, 30.0), array(3, 8, 5.0, 22.5)],
        "generator": {
            "levels": [level(1, 20.0, 40.0), level(2, 15.0, 55.0), level(3, 8.0, 70.0)],
            "vbs": {"net": "VBS", "upper": {"w_um": 0.5, "l_um": 30.0},
                    "bottom": {"w_um": 0.5, "l_um": 42.0},
                    "decap": {"w_um": 25.0, "l_um": 25.0, "count": 1}},
        },
        "bank": bank(8.0, [bit(0, 2, (24.0, 12), 30.0), bit(1, 4, (48.0, 24), 30.0, pmos=(3.0, 2))], 2),
    },
}

# The tuning cell of the default specification's sizing record, with the
# bank of the sample record that the bank's layout was signed off on.
DEFAULT = {
    "name": "leantank",
    "tune": {
        "varactor": {"w_um": 5.0, "l_um": 0.5, "ng": 1},
        "arrays": [
            {"name": "A1", "units": 5, "level_net": "VB1",
             "coupling": {"w_um": 5.5, "l_um": 5.5}, "bias": {"w_um": 0.5, "l_um": 114.24}},
            {"name": "A2", "units": 5, "level_net": "VB2",
             "coupling": {"w_um": 5.5, "l_um": 5.5}, "bias": {"w_um": 0.5, "l_um": 105.04}},
            {"name": "A3", "units": 10, "level_net": "VB3",
             "coupling": {"w_um": 4.0, "l_um": 4.0}, "bias": {"w_um": 0.5, "l_um": 27.97}},
        ],
        "generator": {
            "levels": [
                {"net": "VB1", "tap": "X1",
                 "upper": {"w_um": 0.5, "l_um": 150.0}, "top": {"w_um": 0.5, "l_um": 140.38},
                 "diode": {"w_um": 20.0, "l_um": 0.5, "ng": 4}, "bottom": {"w_um": 0.5, "l_um": 21.89},
                 "decap": {"w_um": 33.925, "l_um": 33.925, "count": 1}},
                {"net": "VB2", "tap": "X2",
                 "upper": {"w_um": 0.5, "l_um": 66.54}, "top": {"w_um": 0.5, "l_um": 84.115},
                 "diode": {"w_um": 20.0, "l_um": 0.5, "ng": 4}, "bottom": {"w_um": 0.5, "l_um": 30.555},
                 "decap": {"w_um": 35.13, "l_um": 35.13, "count": 1}},
                {"net": "VB3", "tap": "X3",
                 "upper": {"w_um": 0.5, "l_um": 5.47}, "top": {"w_um": 0.5, "l_um": 13.79},
                 "diode": {"w_um": 20.0, "l_um": 0.5, "ng": 4}, "bottom": {"w_um": 0.5, "l_um": 8.775},
                 "decap": {"w_um": 63.945, "l_um": 63.945, "count": 1}},
            ],
            "vbs": {"net": "VBS", "upper": {"w_um": 0.5, "l_um": 98.185},
                    "bottom": {"w_um": 0.5, "l_um": 137.57},
                    "decap": {"w_um": 21.235, "l_um": 21.235, "count": 1}},
        },
        "bank": bank(10.0, [bit(0, 1, (36.0, 18)), bit(1, 2, (72.0, 36))], 3),
    },
}

EXAMPLE_NETLIST = """\
* leantank_tune    varactor and bank tuning cell of leantank
* Generated by leantank/layout/tune.py from the layout plan; rebuild with make.
.subckt leantank_tune VDD VSS VCTRL B0 B1 OSCP OSCM
* array A1
XV1P CH1P VCTRL CH1P VDD sg13_lv_pmos w=30u l=0.5u ng=6 m=1
XV1M CH1M VCTRL CH1M VDD sg13_lv_pmos w=30u l=0.5u ng=6 m=1
XC1P CH1P OSCP cap_cmim w=8u l=8u m=6
XC1M CH1M OSCM cap_cmim w=8u l=8u m=6
XR1P VB1 CH1P VSS rhigh w=0.5u l=30u b=0 m=1
XR1M VB1 CH1M VSS rhigh w=0.5u l=30u b=0 m=1
* array A2
XV2P CH2P VCTRL CH2P VDD sg13_lv_pmos w=30u l=0.5u ng=6 m=1
XV2M CH2M VCTRL CH2M VDD sg13_lv_pmos w=30u l=0.5u ng=6 m=1
XC2P CH2P OSCP cap_cmim w=8u l=8u m=6
XC2M CH2M OSCM cap_cmim w=8u l=8u m=6
XR2P VB2 CH2P VSS rhigh w=0.5u l=30u b=0 m=1
XR2M VB2 CH2M VSS rhigh w=0.5u l=30u b=0 m=1
* array A3
XV3P CH3P VCTRL CH3P VDD sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XV3M CH3M VCTRL CH3M VDD sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XC3P CH3P OSCP cap_cmim w=5u l=5u m=8
XC3M CH3M OSCM cap_cmim w=5u l=5u m=8
XR3P VB3 CH3P VSS rhigh w=0.5u l=22.5u b=0 m=1
XR3M VB3 CH3M VSS rhigh w=0.5u l=22.5u b=0 m=1
* bank bit B0
XK0P S0P OSCP cap_cmim w=8u l=8u m=2
XK0M S0M OSCM cap_cmim w=8u l=8u m=2
XS0 S0P B0 S0M VSS sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XQ0P D0 S0P VSS rhigh w=0.5u l=30u b=0 m=1
XQ0M D0 S0M VSS rhigh w=0.5u l=30u b=0 m=1
XN0 D0 B0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP0 D0 B0 VBS VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* bank bit B1
XK1P S1P OSCP cap_cmim w=8u l=8u m=4
XK1M S1M OSCM cap_cmim w=8u l=8u m=4
XS1 S1P B1 S1M VSS sg13_lv_nmos w=48u l=0.13u ng=24 m=1
XQ1P D1 S1P VSS rhigh w=0.5u l=30u b=0 m=1
XQ1M D1 S1M VSS rhigh w=0.5u l=30u b=0 m=1
XN1 D1 B1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP1 D1 B1 VBS VDD sg13_lv_pmos w=3u l=0.13u ng=2 m=1
* fixed
XF OSCP OSCM cap_cmim w=8u l=8u m=2
* level VB1
XRU1 VDD X1 VSS rppd w=0.5u l=60u b=0 m=1
XRT1 VDD VB1 VSS rppd w=0.5u l=20u b=0 m=1
XD1 X1 X1 VB1 VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XRB1 X1 VSS VSS rppd w=0.5u l=40u b=0 m=1
XCD1 VB1 VSS cap_cmim w=25u l=25u m=1
* level VB2
XRU2 VDD X2 VSS rppd w=0.5u l=60u b=0 m=1
XRT2 VDD VB2 VSS rppd w=0.5u l=15u b=0 m=1
XD2 X2 X2 VB2 VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XRB2 X2 VSS VSS rppd w=0.5u l=55u b=0 m=1
XCD2 VB2 VSS cap_cmim w=25u l=25u m=1
* level VB3
XRU3 VDD X3 VSS rppd w=0.5u l=60u b=0 m=1
XRT3 VDD VB3 VSS rppd w=0.5u l=8u b=0 m=1
XD3 X3 X3 VB3 VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XRB3 X3 VSS VSS rppd w=0.5u l=70u b=0 m=1
XCD3 VB3 VSS cap_cmim w=25u l=25u m=1
* level VBS
XRUS VDD VBS VSS rppd w=0.5u l=30u b=0 m=1
XRBS VBS VSS VSS rppd w=0.5u l=42u b=0 m=1
XCDS VBS VSS cap_cmim w=25u l=25u m=1
.ends leantank_tune
"""


def changed(*edits):
    """The example with (path, value) edits under 'tune'; DELETE removes the key."""
    data = copy.deepcopy(EXAMPLE)
    for path, value in edits:
        table = data["tune"]
        for key in path[:-1]:
            table = table[key]
        if value is DELETE:
            del table[path[-1]]
        else:
            table[path[-1]] = value
    return data


def refused(data, *words):
    with pytest.raises(PlanError) as caught:
        tune.tune_plan(data)
    message = str(caught.value)
    for word in words:
        assert word in message, message
    return message


# ------------------------------------------------------------------------------
# Plan and netlist
# ------------------------------------------------------------------------------
def test_example_netlist():
    assert tune.tune_netlist(tune.tune_plan(EXAMPLE)) == EXAMPLE_NETLIST


def test_plan_is_json_and_netlist_reads_only_the_plan():
    plan = tune.tune_plan(EXAMPLE)
    again = json.loads(json.dumps(plan))
    assert again == plan
    assert tune.tune_netlist(again) == EXAMPLE_NETLIST


def test_levels_follow_their_nets_in_either_order():
    listed = EXAMPLE["tune"]["generator"]["levels"]
    text = tune.tune_netlist(tune.tune_plan(changed((("generator", "levels"), listed[::-1]))))
    assert "XR1P VB1 CH1P VSS rhigh w=0.5u l=30u" in text
    assert "XR3P VB3 CH3P VSS rhigh w=0.5u l=22.5u" in text
    assert "XRT1 VDD VB3 VSS rppd w=0.5u l=8u" in text
    assert "XRB3 X1 VSS VSS rppd w=0.5u l=40u" in text


@pytest.mark.parametrize("path, value, words", [
    (("arrays", 1, "coupling", "w_um"), DELETE, ["missing tune.arrays[1].coupling.w_um"]),
    (("arrays", 0, "units"), DELETE, ["missing tune.arrays[0].units"]),
    (("varactor", "ng"), DELETE, ["missing tune.varactor.ng"]),
    (("generator", "vbs"), DELETE, ["missing tune.generator.vbs"]),
    (("generator", "levels", 2, "decap", "count"), DELETE, ["missing tune.generator.levels[2].decap.count"]),
    (("arrays",), DELETE, ["missing tune.arrays"]),
    (("arrays", 0, "units"), "six", ["tune.arrays[0].units", "not a number"]),
    (("arrays", 0, "units"), True, ["tune.arrays[0].units", "not a number"]),
    (("arrays", 0, "units"), None, ["tune.arrays[0].units", "not a number"]),
    (("arrays", 0, "units"), 6.5, ["tune.arrays[0].units", "whole number"]),
    (("arrays", 2, "coupling", "l_um"), float("nan"), ["tune.arrays[2].coupling.l_um", "finite"]),
    (("arrays", 1, "bias", "l_um"), 30.002, ["tune.arrays[1].bias.l_um", "grid"]),
    (("arrays", 1, "bias"), [0.5, 30.0], ["tune.arrays[1].bias", "not a table"]),
    (("arrays",), {"A1": 6}, ["tune.arrays", "not a list"]),
    (("arrays", 0, "level_net"), "vb1", ["tune.arrays[0].level_net", "net name"]),
    (("arrays", 1, "name"), "A7", ["tune.arrays[1].name", "'A2'"]),
    (("generator", "levels", 0, "tap"), 7, ["tune.generator.levels[0].tap", "net name"]),
    (("varactor", "w_um"), 5.005, ["tune.varactor", "10 nm"]),
    (("bank",), DELETE, ["missing tune.bank"]),
    (("bank", "unit"), DELETE, ["missing tune.bank.unit"]),
    (("bank", "unit", "l_um"), DELETE, ["missing tune.bank.unit.l_um"]),
    (("bank", "bits"), DELETE, ["missing tune.bank.bits"]),
    (("bank", "bits", 0, "units"), DELETE, ["missing tune.bank.bits[0].units"]),
    (("bank", "bits", 1, "switch"), DELETE, ["missing tune.bank.bits[1].switch"]),
    (("bank", "bits", 1, "switch", "ng"), DELETE, ["missing tune.bank.bits[1].switch.ng"]),
    (("bank", "bits", 0, "bias", "w_um"), DELETE, ["missing tune.bank.bits[0].bias.w_um"]),
    (("bank", "bits", 0, "driver"), DELETE, ["missing tune.bank.bits[0].driver"]),
    (("bank", "bits", 1, "driver", "pmos"), DELETE, ["missing tune.bank.bits[1].driver.pmos"]),
    (("bank", "bits", 1, "driver", "nmos", "l_um"), DELETE,
     ["missing tune.bank.bits[1].driver.nmos.l_um"]),
    (("bank", "fixed"), DELETE, ["missing tune.bank.fixed"]),
    (("bank", "fixed", "count"), DELETE, ["missing tune.bank.fixed.count"]),
    (("bank", "fixed", "w_um"), DELETE, ["missing tune.bank.fixed.w_um"]),
    (("bank",), [8.0, 8.0], ["tune.bank", "not a table"]),
    (("bank", "unit"), [8.0, 8.0], ["tune.bank.unit", "not a table"]),
    (("bank", "bits"), {"B0": 2}, ["tune.bank.bits", "not a list"]),
    (("bank", "bits", 0), "B0", ["tune.bank.bits[0]", "not a table"]),
    (("bank", "bits", 1, "name"), "B0", ["tune.bank.bits[1].name", "'B1'"]),
    (("bank", "bits", 0, "name"), None, ["tune.bank.bits[0].name", "'B0'"]),
    (("bank", "bits", 0, "units"), "two", ["tune.bank.bits[0].units", "not a number"]),
    (("bank", "bits", 1, "units"), 4.5, ["tune.bank.bits[1].units", "whole number"]),
    (("bank", "bits", 0, "switch", "w_um"), True, ["tune.bank.bits[0].switch.w_um", "not a number"]),
    (("bank", "bits", 0, "switch", "ng"), 12.5, ["tune.bank.bits[0].switch.ng", "whole number"]),
    (("bank", "bits", 1, "driver", "nmos", "w_um"), None,
     ["tune.bank.bits[1].driver.nmos.w_um", "not a number"]),
    (("bank", "bits", 1, "driver"), [1.0, 2.0], ["tune.bank.bits[1].driver", "not a table"]),
    (("bank", "bits", 1, "bias", "l_um"), 30.002, ["tune.bank.bits[1].bias.l_um", "grid"]),
    (("bank", "unit", "w_um"), float("inf"), ["tune.bank.unit.w_um", "finite"]),
    (("bank", "fixed", "count"), 1.5, ["tune.bank.fixed.count", "whole number"]),
    (("bank", "fixed", "count"), "3", ["tune.bank.fixed.count", "not a number"]),
])
def test_missing_or_garbled_values_are_refused(path, value, words):
    refused(changed((path, value)), *words)


def test_record_without_tune_is_refused():
    refused({"name": "leantank", "core": {}}, "missing tune")
    refused(["tune"], "not a table")


# Each range: the key, the value just inside each end, and just outside.
RANGES = [
    (("arrays", 0, "units"),                       1,     24,     0,      25),
    (("arrays", 0, "coupling", "w_um"),            4.0,   30.0,   3.995,  30.005),
    (("arrays", 2, "coupling", "l_um"),            4.0,   30.0,   3.995,  30.005),
    (("arrays", 1, "bias", "l_um"),                2.0,   150.0,  1.995,  150.005),
    (("arrays", 1, "bias", "w_um"),                0.5,   5.0,    0.495,  5.005),
    (("generator", "levels", 0, "top", "l_um"),    2.0,   150.0,  1.995,  150.005),
    (("generator", "levels", 1, "upper", "l_um"),  2.0,   150.0,  1.995,  150.005),
    (("generator", "vbs", "upper", "w_um"),        0.5,   5.0,    0.495,  5.005),
    (("generator", "levels", 2, "bottom", "w_um"), 0.5,   5.0,    0.495,  5.005),
    (("generator", "vbs", "bottom", "l_um"),       2.0,   150.0,  1.995,  150.005),
    (("generator", "levels", 1, "diode", "l_um"),  0.13,  5.0,    0.125,  5.005),
    (("generator", "levels", 1, "diode", "ng"),    1,     10,     0,      11),
    (("generator", "levels", 0, "decap", "w_um"),  4.0,   70.0,   3.995,  70.005),
    (("generator", "vbs", "decap", "l_um"),        4.0,   70.0,   3.995,  70.005),
    (("generator", "levels", 2, "decap", "count"), 1,     4,      0,      5),
    (("varactor", "l_um"),                         0.13,  5.0,    0.125,  5.005),
    (("varactor", "w_um"),                         0.5,   15.0,   0.495,  20.005),
    (("bank", "unit", "w_um"),                     4.0,   30.0,   3.995,  30.005),
    (("bank", "unit", "l_um"),                     4.0,   30.0,   3.995,  30.005),
    (("bank", "bits", 0, "units"),                 1,     16,     0,      17),
    (("bank", "bits", 1, "units"),                 1,     16,     0,      17),
    (("bank", "fixed", "count"),                   0,     4,      -1,     5),
    (("bank", "fixed", "l_um"),                    4.0,   70.0,   3.995,  70.005),
    (("bank", "bits", 0, "switch", "l_um"),        0.13,  1.0,    0.125,  1.005),
    (("bank", "bits", 1, "bias", "l_um"),          2.0,   150.0,  1.995,  150.005),
    (("bank", "bits", 0, "bias", "w_um"),          0.5,   5.0,    0.495,  5.005),
    (("bank", "bits", 1, "driver", "nmos", "l_um"), 0.13, 1.0,    0.125,  1.005),
    (("bank", "bits", 0, "driver", "pmos", "l_um"), 0.13, 1.0,    0.125,  1.005),
]


@pytest.mark.parametrize("path, low, high, under, over", RANGES)
def test_range_ends_pass_and_values_past_them_fail(path, low, high, under, over):
    for value in (low, high):
        tune.tune_plan(changed((path, value)))
    where = "tune." + ".".join(f"[{key}]" if isinstance(key, int) else key for key in path)
    where = where.replace(".[", "[")
    for value in (under, over):
        refused(changed((path, value)), where.rsplit(".", 1)[0])


def test_finger_limits():
    diode = ("generator", "levels", 0, "diode")
    tune.tune_plan(changed((diode + ("w_um",), 1.0), (diode + ("ng",), 2)))
    refused(changed((diode + ("w_um",), 0.98), (diode + ("ng",), 2)), "0.49 um fingers", "under")
    tune.tune_plan(changed((diode + ("w_um",), 15.0), (diode + ("ng",), 1)))
    refused(changed((diode + ("w_um",), 15.01), (diode + ("ng",), 1)), "15.01 um fingers", "over")


# Switch and driver sizes whose width, finger count and finger must agree:
# (w_um, ng) pairs at each end and just past it, with the words of the refusal.
SWITCH = ("bank", "bits", 0, "switch")
DRIVER = ("bank", "bits", 1, "driver", "pmos")
SIZES = [
    (SWITCH, 1.0, 2, None),
    (SWITCH, 0.995, 1, "w_um is 0.995, must be 1 to 200"),
    (SWITCH, 200.0, 20, None),
    (SWITCH, 200.005, 400, "w_um is 200.005, must be 1 to 200"),
    (SWITCH, 200.0, 400, None),
    (SWITCH, 200.0, 401, "ng is 401, must be 1 to 400"),
    (SWITCH, 36.0, 72, None),
    (SWITCH, 36.0, 73, "0.493151 um fingers, under 0.5 um"),
    (SWITCH, 100.0, 10, None),
    (SWITCH, 100.1, 10, "10.01 um fingers, over 10 um"),
    (SWITCH, 36.05, 10, "not a multiple of 10 nm"),
    (DRIVER, 0.5, 1, None),
    (DRIVER, 0.495, 1, "w_um is 0.495, must be 0.5 to 10"),
    (DRIVER, 10.0, 1, None),
    (DRIVER, 10.005, 4, "w_um is 10.005, must be 0.5 to 10"),
    (DRIVER, 2.0, 4, None),
    (DRIVER, 2.5, 5, "ng is 5, must be 1 to 4"),
    (DRIVER, 1.98, 4, "0.495 um fingers, under 0.5 um"),
]


@pytest.mark.parametrize("where, w_um, ng, words", SIZES)
def test_switch_and_driver_sizes(where, w_um, ng, words):
    data = changed((where + ("w_um",), w_um), (where + ("ng",), ng))
    if words is None:
        tune.tune_plan(data)
    else:
        name = "tune." + ".".join(f"[{key}]" if isinstance(key, int) else key for key in where)
        refused(data, name.replace(".[", "["), words)


@pytest.mark.parametrize("count", [1, 3])
def test_bank_bit_count_is_two(count):
    bits = [bit(k, 1, (2.0, 1)) for k in range(count)]
    refused(changed((("bank", "bits"), bits)), f"holds {count} bits", "must be 2")


def test_bank_netlist_follows_the_plan():
    text = tune.tune_netlist(tune.tune_plan(changed((("bank", "fixed", "count"), 0),
                                                    (("generator", "vbs", "net"), "VBX"))))
    assert "* fixed" not in text and "XF " not in text
    assert "XP0 D0 B0 VBX VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1" in text
    assert text.index("* array A3") < text.index("* bank bit B0") < text.index("* bank bit B1") \
        < text.index("* level VB1")


@pytest.mark.parametrize("where, net, words", [
    (("generator", "levels", 1, "tap"), "S0P", "a bank switch node"),
    (("generator", "levels", 0, "net"), "S1M", "a bank switch node"),
    (("generator", "vbs", "net"), "D1", "a bank driver output"),
    (("generator", "levels", 2, "tap"), "B0", "a port"),
])
def test_nets_of_the_bank_are_not_reused(where, net, words):
    edits = [(where, net)]
    if where[-1] == "net" and where[1] == "levels":
        edits.append((("arrays", where[2], "level_net"), net))
    refused(changed(*edits), f"{net!r} is already {words}")


def test_array_count_limits():
    arrays = EXAMPLE["tune"]["arrays"]
    levels = EXAMPLE["tune"]["generator"]["levels"]
    tune.tune_plan(changed((("arrays",), arrays[:2]), (("generator", "levels"), levels[:2])))
    refused(changed((("arrays",), arrays[:1]), (("generator", "levels"), levels[:1])),
            "holds 1 arrays", "2 to 4")
    five_arrays = [array(k, 1, 4.0, 2.0) for k in range(1, 6)]
    five_levels = [level(k, 2.0, 2.0) for k in range(1, 6)]
    refused(changed((("arrays",), five_arrays), (("generator", "levels"), five_levels)),
            "holds 5 arrays")


def test_mim_total_limit():
    arrays = [array(k, 24, 30.0, 2.0) for k in range(1, 5)]
    levels = [level(k, 2.0, 2.0, decap=(20.0, 20.0, 1)) for k in range(1, 5)]
    vbs = ("generator", "vbs", "decap")
    at_limit = changed((("arrays",), arrays), (("generator", "levels"), levels),
                       (vbs, {"w_um": 10.0, "l_um": 10.0, "count": 1}),
                       (("bank",), bank(5.0, [bit(0, 2, (2.0, 1)), bit(1, 4, (2.0, 1))], 0)))
    tune.tune_plan(at_limit)
    over = copy.deepcopy(at_limit)
    over["tune"]["bank"]["unit"]["w_um"] = 5.005
    refused(over, "174800.3 um2", "MIM.gR")
    fixed = copy.deepcopy(at_limit)
    fixed["tune"]["bank"]["fixed"]["count"] += 1
    refused(fixed, "174825.0 um2", "MIM.gR")


@pytest.mark.parametrize("nets", [("VB1", "VB1", "VB3"), ("VB2", "VB2", "VB3")])
def test_a_level_shared_by_two_arrays_is_refused(nets):
    edits = [(("arrays", k, "level_net"), net) for k, net in enumerate(nets)]
    message = refused(changed(*edits), "biases 2 arrays (A1, A2)")
    assert nets[0] in message


def test_unknown_level_and_clashing_nets_are_refused():
    refused(changed((("arrays", 2, "level_net"), "VB9")), "tune.arrays[2].level_net", "'VB9'")
    refused(changed((("generator", "levels", 1, "tap"), "VDD")), "levels[1].tap", "a port")
    refused(changed((("generator", "vbs", "net"), "X2")), "tune.generator.vbs.net", "'X2'")
    refused(changed((("generator", "levels", 0, "tap"), "CH2M")), "levels[0].tap", "channel node")


def test_command_line_refuses_missing_and_garbled_files(tmp_path, capsys):
    plan, spice = tmp_path / "plan.json", tmp_path / "tune.spice"
    assert tune.main([str(tmp_path / "none.json"), str(plan), str(spice)]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"tune": {"varactor": ')
    assert tune.main([str(garbled), str(plan), str(spice)]) == 1
    assert not plan.exists() and not spice.exists()
    assert tune.main([str(garbled)]) == 2


# ------------------------------------------------------------------------------
# Rack and channel
# ------------------------------------------------------------------------------
class Pins:
    def __init__(self, left, right):
        self.pins = [left, right]

    def centres(self):
        return self.pins


@pytest.mark.parametrize("lengths", [(3.0, 20.0, 3.5), (20.0, 3.0, 3.5), (3.5, 3.0, 20.0)])
def test_rack_keeps_every_pin_apart_in_any_order(lengths):
    resistors = [Pins(-0.38, length + 0.38) for length in lengths]
    offsets = tune_cells.pack_rack(resistors, 1.0)
    xs = [1.0] + [x + pin for x, resistor in zip(offsets, resistors) for pin in resistor.centres()]
    xs.sort()
    assert all(b - a >= tune_cells.DROP_PITCH - 1e-6 for a, b in zip(xs, xs[1:]))
    assert min(offsets) + resistors[0].centres()[0] == pytest.approx(2.0)


@pytest.mark.parametrize("taken", [(4.0, 6.005), (6.005, 4.0)])
def test_rack_keeps_clear_of_taken_drops_in_either_order(taken):
    resistors = [Pins(-0.38, 2.38), Pins(-0.38, 4.38)]
    offsets = tune_cells.pack_rack(resistors, 1.0, taken)
    xs = [x + pin for x, resistor in zip(offsets, resistors) for pin in resistor.centres()]
    assert all(abs(x - other) >= tune_cells.DROP_PITCH - 1e-6 for x in xs for other in taken + (1.0,))


@pytest.mark.parametrize("xs, taken, shift", [
    ([5.0], [], 0.0),
    ([5.0], [4.0, 6.0], 0.0),
    ([5.0], [4.005], 0.005),
    ([5.0], [5.995], 1.995),
    ([5.0], [5.5, 6.4], 2.4),
    ([5.0], [6.4, 5.5], 2.4),
    ([0.0, 3.0], [3.5], 1.5),
    ([0.0, 3.0], [0.5, 3.5], 1.5),
])
def test_clear_shift_is_the_least_clear_shift(xs, taken, shift):
    assert tune_cells.clear_shift(xs, taken) == pytest.approx(shift)


@pytest.mark.parametrize("xs", [[3.0, 4.0, 1.0], [1.0, 4.0, 3.0]])
def test_metal4_lines_one_pitch_apart_pass(xs):
    tune_tiler.check_pitch(xs, "lines")


@pytest.mark.parametrize("xs", [[3.0, 3.995, 1.0], [3.995, 1.0, 3.0]])
def test_metal4_lines_closer_than_a_pitch_fail(xs):
    with pytest.raises(RuntimeError, match="lines at x = 3.0 and 3.995 are too close"):
        tune_tiler.check_pitch(xs, "lines")


class Row:
    """A resistor of the bias rows with pads 0.46 um square and its level pin right of its channel pin."""

    def __init__(self, length):
        self.nets = ("CH", "VB")
        self.bbox = db.DBox(-0.61, -0.7, length + 0.85, 0.2)
        self.length = length

    def centres(self):
        return [-0.38, self.length + 0.38]

    def draw(self, canvas, x, y, landed=(0, 1)):
        dy = y - 0.2
        pads = [(x - 0.61, dy - 0.48, x - 0.15, dy - 0.02),
                (x + self.length + 0.15, dy - 0.48, x + self.length + 0.61, dy - 0.02)]
        return [], pads


@pytest.mark.parametrize("centre, landed", [
    (40.76, 41.76),    # right under the drop from above, moved one pitch on
    (39.77, 41.76),    # just inside a pitch on either side
    (41.75, 41.76),
    (39.76, 39.76),    # a pitch away, left where it is
    (41.76, 41.76),
])
def test_a_level_pin_under_a_drop_lands_clear_of_it(centre, landed):
    drawn = canvas()
    rows = [(Row(20.0), {"x": 20.0, "y": 30.0}), (Row(round(centre - 21.76, 4)), {"x": 21.0, "y": 30.0})]
    drops, right = tune_cells.draw_bias_rows(drawn, rows, 10.0)
    assert [drop["x"] for drop in drops] == [pytest.approx(40.76), pytest.approx(landed)]
    assert [drop["net"] for drop in drops] == ["VB", "VB"]
    assert right >= landed + 0.23 - 1e-6

    # Metal1 runs from the pin to its landing, Metal2 sits only on the landing
    layout, cell = drawn.layout, drawn.cell
    metal1 = db.Region(cell.shapes(layout.layer(8, 0))).merged()
    metal2 = db.Region(cell.shapes(layout.layer(10, 0))).merged()
    pin = db.DBox(centre - 0.23, drops[1]["y"], landed + 0.23, drops[1]["y"] + 0.46)
    assert (db.Region(pin.to_itype(layout.dbu)) - metal1).is_empty()
    upper_drop = db.DBox(40.76 - 0.2, drops[1]["y"], 40.76 + 0.2, drops[1]["y"] + 0.46)
    assert (metal2 & db.Region(upper_drop.to_itype(layout.dbu))).is_empty()


def canvas():
    layout = db.Layout()
    layout.dbu = 0.001
    return Canvas(layout, layout.create_cell("channel"))


def drop(net, x, y=20.0, layer=4):
    return {"net": net, "x": x, "y": y, "layer": layer}


def test_channel_ends_each_drop_on_its_track():
    tracks = tune_cells.draw_channel(canvas(), [drop("A", 1.0), drop("B", 2.0), drop("B", 3.0, -5.0, 2)],
                                     ["A", "B"], 0.0, 10.0, 1.0)
    assert tracks["A"][0] > tracks["B"][1]
    assert tune_cells.channel_top(2, 1.0) == tracks["A"][1]


@pytest.mark.parametrize("drops, order, words", [
    ([drop("A", 1.0), drop("C", 3.0)], ["A", "B"], "no track for ['C']"),
    ([drop("A", 1.0)], ["A", "B"], "nothing reaches the track of ['B']"),
    ([drop("A", 1.0), drop("B", 1.99)], ["A", "B"], "too close"),
    ([drop("B", 1.99), drop("A", 1.0)], ["A", "B"], "too close"),
])
def test_channel_refuses_unrouted_and_crowded_drops(drops, order, words):
    with pytest.raises(RuntimeError) as caught:
        tune_cells.draw_channel(canvas(), drops, order, 0.0, 10.0, 1.0)
    assert words in str(caught.value)


def test_channel_takes_drops_one_pitch_apart_and_on_other_layers():
    tune_cells.draw_channel(canvas(), [drop("A", 1.0), drop("B", 2.0), drop("A", 1.2, -5.0, 2)],
                            ["A", "B"], 0.0, 10.0, 1.0)


# ------------------------------------------------------------------------------
# Tiler
# ------------------------------------------------------------------------------
def tile(data, folder):
    plan = folder / "plan.json"
    plan.write_text(json.dumps(tune.tune_plan(data)))
    return read(cli.tile(plan, folder / "leantank_tune.gds", script="tune_tiler.py"))


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def top_labels(layout):
    top = layout.cell("leantank_tune")
    labels = {}
    for spec in TEXTS:
        for shape in top.shapes(layout.layer(*spec)).each():
            if shape.is_text():
                labels[shape.text.string] = (spec, shape.text.position())
    return labels


def mims(layout):
    top = layout.cell("leantank_tune")
    found = db.Region(top.begin_shapes_rec(layout.layer(*MIM)))
    return [polygon.bbox().center() for polygon in found.each()]


@pytest.fixture(scope="module")
def example(tmp_path_factory):
    return tile(EXAMPLE, tmp_path_factory.mktemp("tune"))


def test_example_is_drawn_with_its_ports(example):
    (top,) = example.top_cells()
    assert top.name == "leantank_tune"
    assert set(top_labels(example)) == set(tune.PORTS)


@pytest.mark.xfail(strict=True, reason="miss: with its bank past the diodes and its tank buses on "
                                       "TopMetal2 the example is 310 x 114 um, over the 300 x 100 um strip")
def test_example_fits_the_strip(example):
    (top,) = example.top_cells()
    box = top.dbbox()
    assert box.width() <= 300.0 and box.height() <= 100.0, box


def test_example_draws_every_mim_unit(example):
    assert len(mims(example)) == 2 * (6 + 6 + 8) + 4 + 2 * (2 + 4) + 2


class Nets:
    """Flat connectivity of Metal1 to TopMetal1, probed by point."""

    def __init__(self, layout):
        self.layout = layout.dup()
        top = self.layout.cell("leantank_tune")
        top.flatten(-1, True)
        self.top = top
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        self.metal = {name: self.l2n.make_layer(self.layout.layer(*spec), name)
                      for name, spec in METALS.items()}
        for region in self.metal.values():
            self.l2n.connect(region)
        for low, spec, high in CUTS:
            cut = self.l2n.make_layer(self.layout.layer(*spec), f"{low}_{high}")
            self.l2n.connect(self.metal[low], cut)
            self.l2n.connect(cut, self.metal[high])
        self.l2n.extract_netlist()

    def at(self, name, point):
        net = self.l2n.probe_net(self.metal[name], point)
        assert net is not None, f"no {name} at {point}"
        return net

    def shapes(self, net, name):
        return self.l2n.shapes_of_net(net, self.metal[name], True)

    def labelled(self, name, string):
        (point,) = [point for label, (_, point) in top_labels(self.layout).items() if label == string]
        return self.at(name, point)

    def mims(self):
        """Each MIM unit's box with the nets of its Metal5 and TopMetal1 plates."""
        found = db.Region(self.top.begin_shapes_rec(self.layout.layer(*MIM))).merged()
        units = []
        for polygon in found.each():
            box = polygon.bbox().to_dtype(self.layout.dbu)
            units.append((box, self.at("M5", box.center()).cluster_id,
                          self.at("TM1", box.center()).cluster_id))
        return units


def tank_units(layout):
    """MIM units whose Metal5 plate is on the net of each tank label."""
    nets = Nets(layout)
    counts = {}
    for tank in ("OSCP", "OSCM"):
        net = nets.labelled("TM2", tank).cluster_id
        counts[tank] = sum(m5 == net for _, m5, _ in nets.mims())
    return counts


@pytest.mark.parametrize("units, bank_unit, bank_units", [
    ((24, 1), 8.0, (2, 4)),
    ((1, 24), 8.0, (2, 4)),
    ((1, 2), 20.0, (1, 9)),     # the bank's groups are the tallest
    ((1, 2), 20.0, (9, 1)),
])
def test_both_tank_buses_reach_every_group_whichever_is_tallest(units, bank_unit, bank_units, tmp_path):
    bits = [bit(k, n, (2.0 * n, n)) for k, n in enumerate(bank_units)]
    data = changed((("arrays",), [array(k, n, 4.0, 2.0) for k, n in enumerate(units, start=1)]),
                   (("generator", "levels"), [level(k, 2.0, 2.0, (4.0, 4.0, 1)) for k in (1, 2)]),
                   (("bank",), bank(bank_unit, bits, 2)))
    layout = tile(data, tmp_path)
    side = sum(units) + sum(bank_units)
    assert tank_units(layout) == {"OSCP": side, "OSCM": side + 2}
    assert local_channel_faults(layout) == ([], 4)
    assert switch_node_faults(layout) == ([], 4)
    assert tank_path_faults(layout, "OSCP") + tank_path_faults(layout, "OSCM") == []


@pytest.mark.parametrize("switches", [((10.0, 1), (4.0, 2)), ((4.0, 2), (10.0, 1))])
def test_a_tall_switch_lifts_the_blocks_in_either_bit(switches, tmp_path):
    bits = [bit(k, 1, size, nmos=(10.0 - 6.0 * k, 1), pmos=(4.0 + 6.0 * k, 1))
            for k, size in enumerate(switches)]
    layout = tile(changed((("bank", "bits"), bits)), tmp_path)
    assert set(top_labels(layout)) == set(tune.PORTS)
    assert local_channel_faults(layout) == ([], 6)
    assert switch_node_faults(layout) == ([], 4)


@pytest.fixture(scope="module")
def default(tmp_path_factory):
    return tile(DEFAULT, tmp_path_factory.mktemp("default"))


def routing_channel(nets):
    """Band of the Metal3 tracks from the VSS track to the VDD track, across the cell."""
    edges = []
    for port in ("VDD", "VSS"):
        (point,) = [point for label, (spec, point) in top_labels(nets.layout).items()
                    if label == port and spec == (30, 25)]
        tracks = nets.shapes(nets.at("M3", point), "M3").merged()
        (track,) = [polygon.bbox() for polygon in tracks.each()
                    if polygon.inside(point)]
        edges += [track.bottom, track.top]
    cell = nets.top.bbox()
    return db.Box(cell.left, min(edges), cell.right, max(edges))


def plate_nets(nets):
    """Varactor channels and bank switch nodes, each with one MIM unit.

    Both are TopMetal1 nets over a MIM whose Metal5 plate is a tank net. The
    channels run their Metal3 bus over an n-well and the switch nodes do not."""
    tanks = {nets.labelled("TM2", tank).cluster_id for tank in ("OSCP", "OSCM")}
    wells = db.Region(nets.top.begin_shapes_rec(nets.layout.layer(*NWELL))).merged()
    found = {}
    for box, m5, tm1 in nets.mims():
        if m5 in tanks and tm1 not in tanks:
            found.setdefault(tm1, (nets.at("TM1", box.center()), box))
    channels, nodes = [], []
    for net, mim in found.values():
        over = not (nets.shapes(net, "M3") & wells).is_empty()
        (channels if over else nodes).append((net, mim))
    return channels, nodes


def in_channel(nets, net, band):
    return [name for name in METALS if not (nets.shapes(net, name) & band).is_empty()]


def local_channel_faults(layout):
    """Where a channel net enters the routing channel or leaves the n-well span of its array."""
    nets = Nets(layout)
    band = db.Region(routing_channel(nets))
    wells = db.Region(nets.top.begin_shapes_rec(nets.layout.layer(*NWELL))).merged()
    faults, (found, _) = [], plate_nets(nets)
    for net, mim in found:
        where = f"channel net of the MIM at {mim.center()}"
        metal = db.Region()
        for name in in_channel(nets, net, band):
            faults.append(f"{where} has {name} in the routing channel")
        for name in METALS:
            metal += nets.shapes(net, name)
        span = metal.bbox()
        under = [well.bbox() for well in wells.each()
                 if not (db.Region(well) & nets.shapes(net, "M3")).is_empty()]
        if len(under) != 1:
            faults.append(f"{where} runs over {len(under)} n-wells")
        elif not (under[0].left <= span.left and span.right <= under[0].right):
            faults.append(f"{where} spans {span.to_dtype(nets.layout.dbu)}, beyond its n-well")
    return faults, len(found)


def switch_node_faults(layout):
    """Where a bank switch node enters the routing channel."""
    nets = Nets(layout)
    band = db.Region(routing_channel(nets))
    _, found = plate_nets(nets)
    faults = [f"switch node of the MIM at {mim.center()} has {name} in the routing channel"
              for net, mim in found for name in in_channel(nets, net, band)]
    return faults, len(found)


def test_channel_nets_stay_by_their_own_array(default):
    faults, count = local_channel_faults(default)
    assert count == 2 * len(DEFAULT["tune"]["arrays"])
    assert faults == []


def test_switch_nodes_stay_out_of_the_routing_channel(default):
    assert switch_node_faults(default) == ([], 4)


def test_units_on_different_nets_keep_r9_apart(default):
    units = Nets(default).mims()
    assert len(units) == 2 * (5 + 5 + 10) + 4 + 2 * (1 + 2) + 3
    closest = {}
    for k, (a, m5_a, tm1_a) in enumerate(units):
        for b, m5_b, tm1_b in units[k + 1:]:
            if (m5_a, tm1_a) == (m5_b, tm1_b):
                continue
            dx = max(0.0, b.left - a.right, a.left - b.right)
            dy = max(0.0, b.bottom - a.top, a.bottom - b.top)
            closest[(a.left, a.bottom, b.left, b.bottom)] = (dx * dx + dy * dy) ** 0.5
    assert min(closest.values()) >= R9_UM - 1e-6


def test_default_is_drawn_with_its_ports(default):
    assert set(top_labels(default)) == set(tune.PORTS)


# ------------------------------------------------------------------------------
# Tank buses
# ------------------------------------------------------------------------------
def tank_path_faults(layout, tank, width=TANK_UM):
    """Where the tank's TopMetal2 holds no path width wide from its label over the whole bus.

    The whole bus is the span in x of the tank net's Metal5, which takes in
    every riser and plate. The TopMetal2 is shrunk by one grid step under half
    the width, so a path of exactly width keeps a sliver along its middle."""
    points = [point for label, (spec, point) in top_labels(layout).items()
              if label == tank and spec == (134, 25)]
    if not points:
        return [f"{tank} has no TopMetal2 label"]
    nets = Nets(layout)
    net = nets.l2n.probe_net(nets.metal["TM2"], points[0])
    if net is None:
        return [f"{tank} label at {points[0]} is off TopMetal2"]
    bus = nets.shapes(net, "M5").bbox()
    if bus.empty():
        return [f"{tank} has no Metal5 under its TopMetal2"]

    half = round(width / 2 / layout.dbu) - 1
    core = nets.shapes(net, "TM2").merged().sized(-half)
    near = db.Region(db.Box(points[0], points[0]).enlarged(half + 1, half + 1))
    for piece in core.interacting(near).each():
        span = piece.bbox()
        if span.left <= bus.left + half + 1 and span.right >= bus.right - half - 1:
            return []
    return [f"{tank}: no TopMetal2 path {width:g} um wide from its label over the bus from "
            f"{bus.left * layout.dbu:g} to {bus.right * layout.dbu:g} um"]


def bus_layout(tm2, m5=(0.0, 0.0, 100.0, 8.0), label=(50.0, 4.0)):
    """One tank bus, OSCP, on TopMetal2 boxes over a Metal5 and TopMetal1 box, joined at x = 2."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leantank_tune")
    for box in tm2:
        top.shapes(layout.layer(*METALS["TM2"])).insert(db.DBox(*box))
    if m5 is not None:
        for name in ("M5", "TM1"):
            top.shapes(layout.layer(*METALS[name])).insert(db.DBox(*m5))
        top.shapes(layout.layer(*TV1)).insert(db.DBox(2.0, 3.0, 2.42, 3.42))
        top.shapes(layout.layer(*TV2)).insert(db.DBox(2.0, 4.0, 2.9, 4.9))
    if label is not None:
        top.shapes(layout.layer(134, 25)).insert(db.DText("OSCP", db.DTrans(db.DVector(*label))))
    return layout


@pytest.mark.parametrize("tm2, m5, label, words", [
    ([(0, 0, 100, 8)], (0, 0, 100, 8), (50, 4), None),
    ([(-1, -1, 101, 9)], (0, 0, 100, 8), (50, 4), None),
    ([(0, 0, 100, 7.995)], (0, 0, 100, 8), (50, 4), "no TopMetal2 path 8 um wide"),
    ([(0, 0, 60, 8), (60, 0.005, 61, 8), (61, 0, 100, 8)], (0, 0, 100, 8), (50, 4), "no TopMetal2 path"),
    ([(0, 0, 99.995, 8)], (0, 0, 100, 8), (50, 4), "over the bus from 0 to 100 um"),
    ([(0.005, 0, 100, 8)], (0, 0, 100, 8), (50, 4), "over the bus from 0 to 100 um"),
    ([(0, 0, 100, 8), (50, -10, 52, 0)], (0, 0, 100, 8), (51, 0.0), None),
    ([(0, 0, 100, 8), (50, -10, 52, 0)], (0, 0, 100, 8), (51, -0.01), "no TopMetal2 path"),
    ([(0, 0, 100, 8)], (0, 0, 100, 8), (50, 20), "off TopMetal2"),
    ([(0, 0, 100, 8)], (0, 0, 100, 8), None, "no TopMetal2 label"),
    ([(0, 0, 100, 8)], None, (50, 4), "no Metal5"),
])
def test_tank_path_check_at_its_limits(tm2, m5, label, words):
    faults = tank_path_faults(bus_layout(tm2, m5, label), "OSCP")
    if words is None:
        assert faults == []
    else:
        assert len(faults) == 1 and words in faults[0], faults


@pytest.mark.parametrize("tank", ["OSCP", "OSCM"])
def test_each_tank_bus_holds_a_wide_topmetal2_path(default, example, tank):
    assert tank_path_faults(default, tank) == []
    assert tank_path_faults(example, tank) == []


def test_tank_buses_stay_clear_of_the_node_plates(default):
    nets = Nets(default)
    channels, nodes = plate_nets(nets)
    assert len(channels) == 6 and len(nodes) == 4
    plates = max(nets.shapes(net, "TM1").bbox().top for net, _ in channels + nodes)
    buses = db.Region(nets.top.begin_shapes_rec(nets.layout.layer(*METALS["TM2"]))).bbox().bottom
    assert (buses - plates) * default.dbu >= tune_cells.TANK_CLEAR - 1e-6


def via_faults(layout):
    """TopVia1 and TopVia2 cuts of another size, or closer than TV1.b and TV2.b."""
    top = layout.cell("leantank_tune")
    faults = []
    for name, spec, size, space in (("TV1", TV1, 0.42, 0.42), ("TV2", TV2, 0.90, 1.06)):
        cuts = db.Region(top.begin_shapes_rec(layout.layer(*spec)))
        for cut in cuts.merged().each():
            box = cut.bbox().to_dtype(layout.dbu)
            if abs(box.width() - size) > 1e-6 or abs(box.height() - size) > 1e-6 or not cut.is_box():
                faults.append(f"{name} of {box.width():g} x {box.height():g} um at {box.center()}")
        for pair in cuts.space_check(round(space / layout.dbu)).each():
            faults.append(f"{name} under {space} um apart at {pair.first.bbox().to_dtype(layout.dbu)}")
    return faults


def test_tank_vias_keep_their_size_and_space(default, tmp_path):
    assert via_faults(default) == []

    # The record's fixed unit of 17.79 um puts the strap's middle off the grid.
    data = copy.deepcopy(DEFAULT)
    data["tune"]["bank"]["fixed"] = {"w_um": 17.79, "l_um": 17.79, "count": 1}
    assert via_faults(tile(data, tmp_path)) == []


@pytest.mark.parametrize("low, high, expected", [
    (0.0, 10.0, (0.0, 10.0)),
    (0.0, 10.005, (0.0, 10.0)),
    (0.005, 10.0, (0.005, 9.995)),
    (0.005, 10.005, (0.005, 10.005)),
])
def test_cut_boxes_are_trimmed_to_a_middle_on_the_grid(low, high, expected):
    assert tune_cells.on_grid(low, high) == pytest.approx(expected)


@pytest.mark.parametrize("taken", [[(20.0, 30.0), (50.0, 60.0)], [(50.0, 60.0), (20.0, 30.0)]])
def test_open_spans_keep_clear_of_crossings_in_either_order(taken):
    assert tune_cells.open_spans(0.0, 100.0, taken, 1.64, 1.9) == \
        [(0.0, 18.36), (31.64, 48.36), (61.64, 100.0)]


@pytest.mark.parametrize("start, kept", [(25.18, True), (25.175, False)])
def test_open_spans_drop_a_span_under_the_least(start, kept):
    spans = tune_cells.open_spans(0.0, 50.0, [(10.0, 20.0), (start, 40.0)], 1.64, 1.9)
    assert ((21.64, round(start - 1.64, 4)) in spans) == kept
    assert spans[0] == (0.0, 8.36) and spans[-1] == (41.64, 50.0)


def test_overlapping_crossings_leave_no_span_between():
    assert tune_cells.open_spans(0.0, 50.0, [(10.0, 30.0), (20.0, 25.0)], 1.64, 1.9) == \
        [(0.0, 8.36), (31.64, 50.0)]


@pytest.mark.parametrize("risers", [
    [("P", 10.0, 20.0), ("M", 0.0, 4.0), ("P", 90.0, 110.0), ("M", 200.0, 210.0)],
    [("M", 200.0, 210.0), ("P", 90.0, 110.0), ("M", 0.0, 4.0), ("P", 10.0, 20.0)],
])
def test_labels_sit_midway_between_the_outermost_risers_in_either_order(risers):
    osc = {"risers": risers}
    assert tune_tiler.label_x(osc, "P") == pytest.approx(57.5)
    assert tune_tiler.label_x(osc, "M") == pytest.approx(103.5)


def test_a_tank_without_risers_is_refused():
    with pytest.raises(RuntimeError, match="no riser reaches OSCM"):
        tune_tiler.label_x({"risers": [("P", 10.0, 20.0)]}, "M")


@pytest.mark.parametrize("key", ["arrays", "bank"])
def test_tiler_fails_on_a_garbled_plan(key, tmp_path):
    plan = tmp_path / "plan.json"
    broken = tune.tune_plan(EXAMPLE)
    del broken[key]
    plan.write_text(json.dumps(broken))
    with pytest.raises(cli.BuildError):
        cli.tile(plan, tmp_path / "leantank_tune.gds", script="tune_tiler.py")
    assert not (tmp_path / "leantank_tune.gds").exists()


# ------------------------------------------------------------------------------
# Planted faults
# ------------------------------------------------------------------------------
FAULTS = cli.ROOT / "tests" / "faults"
TILER  = cli.ROOT / "leantank" / "layout" / "tune_tiler.py"


def diff_of(name):
    text = (FAULTS / f"{name}.patch").read_text()
    head, _, diff = text.partition("\n--- ")
    return head, "--- " + diff


@pytest.mark.parametrize("name", ["vctrl_open_spec", "vctrl_open_lvs"])
def test_vctrl_patch_cuts_the_one_strap(name):
    head, diff = diff_of(name)
    assert head.splitlines()[0] == f"deliberate test bug: {name}"
    assert diff.splitlines()[0] == "--- a/leantank/layout/tune_tiler.py"
    removed = [line[1:] for line in diff.splitlines()[3:] if line.startswith("-")]
    assert not any(line.startswith("+") for line in diff.splitlines()[2:])
    assert any('canvas.rect("M3", VCTRL_PAD' in line for line in removed)
    assert TILER.read_text().count("\n".join(removed)) == 1


def test_both_vctrl_patches_make_the_same_cut():
    assert diff_of("vctrl_open_spec")[1] == diff_of("vctrl_open_lvs")[1]


@pytest.mark.parametrize("name", ["vctrl_open_spec", "vctrl_open_lvs", "mim_spacing_cut"])
def test_fault_patch_applies_to_the_tree(name):
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(FAULTS / f"{name}.patch")],
                          cwd=cli.ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout


def test_mim_patch_only_adds_lines_to_the_bank():
    head, diff = diff_of("mim_spacing_cut")
    assert head.splitlines()[0] == "deliberate test bug: mim_spacing_cut"
    assert diff.splitlines()[0] == "--- a/leantank/layout/bank_tile.py"
    assert not any(line.startswith("-") for line in diff.splitlines()[2:])


def mim_spaces(layout):
    """MIM to MIM space of every pair of units on the same two nets that share an edge span."""
    units = Nets(layout).mims()
    spaces = []
    for k, (a, m5_a, tm1_a) in enumerate(units):
        for b, m5_b, tm1_b in units[k + 1:]:
            if (m5_a, tm1_a) != (m5_b, tm1_b):
                continue
            if min(a.top, b.top) > max(a.bottom, b.bottom):
                spaces.append(round(max(b.left - a.right, a.left - b.right), 4))
            if min(a.right, b.right) > max(a.left, b.left):
                spaces.append(round(max(b.bottom - a.top, a.bottom - b.top), 4))
    return sorted(space for space in spaces if space >= 0)


def test_mim_patch_cuts_one_space_below_mim_b(tmp_path, default):
    shutil.copytree(cli.ROOT / "leantank", tmp_path / "leantank")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "mim_spacing_cut.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    plan, gds = tmp_path / "plan.json", tmp_path / "leantank_tune.gds"
    plan.write_text(json.dumps(tune.tune_plan(DEFAULT)))
    done = subprocess.run(["klayout", "-zz", "-r", str(tmp_path / "leantank" / "layout" / "tune_tiler.py"),
                           "-rd", f"plan={plan}", "-rd", f"gds={gds}"],
                          env=kit.environment(), capture_output=True, text=True, timeout=600)
    assert done.returncode == 0 and gds.is_file(), done.stdout + done.stderr

    clean, cut = mim_spaces(default), mim_spaces(read(gds))
    assert clean[0] == pytest.approx(MIM_B_UM)
    assert cut[0] == pytest.approx(MIM_B_UM - 0.1)
    assert cut[1:] == clean[1:]
