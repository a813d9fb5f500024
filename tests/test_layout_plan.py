# ------------------------------------------------------------------------------
# test_layout_plan.py    layout plan and schematic netlist of the core
# ------------------------------------------------------------------------------
import copy
import json
import re
from pathlib import Path

import pytest

from leantank.layout import netlist, plan

ROOT    = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "tests" / "cases" / "sizing" / "core_default.json"
SMALL   = ROOT / "tests" / "cases" / "sizing" / "core_small.json"


def sizing(path=DEFAULT, **changes):
    """A sizing with keys such as pair__fingers=32 changed."""
    data = json.loads(Path(path).read_text())
    for key, value in changes.items():
        group, name = key.split("__")
        data["core"][group][name] = value
    return data


def refused(data, *words):
    with pytest.raises(plan.PlanError) as caught:
        plan.core_plan(data)
    message = str(caught.value)
    for word in words:
        assert word in message, message
    return message


def centroid(rows, label):
    points = [(r, c) for r, row in enumerate(rows) for c, cell in enumerate(row) if cell == label]
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("fingers", [2, 16, 32, 48, 96])
def test_pair_row_is_interdigitated_between_dummies(fingers):
    layout = plan.core_plan(sizing(pair__fingers=fingers))["pair"]
    (row,) = layout["rows"]
    assert row[0] == row[-1] == "D"
    inner = row[1:-1]
    assert "D" not in inner
    assert inner == ["A", "B"] * (fingers // 2)
    assert inner.count("A") * layout["unit"]["ng"] == fingers


def test_pair_row_is_point_symmetric():
    (row,) = plan.core_plan(sizing())["pair"]["rows"]
    swapped = [{"A": "B", "B": "A"}.get(label, label) for label in reversed(row)]
    assert swapped == row


def test_pair_nets_cross_couple():
    devices = plan.core_plan(sizing())["pair"]["devices"]
    assert devices["A"]["d"] == devices["B"]["g"] == "OSCP"
    assert devices["B"]["d"] == devices["A"]["g"] == "OSCM"
    assert devices["A"]["s"] == devices["B"]["s"] == "TAIL"


# ------------------------------------------------------------------------------
# Mirror
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("ref, tail", [(2, 20), (2, 12), (12, 2), (1, 20), (20, 1), (2, 9), (9, 2),
                                       (2, 40), (4, 16), (2, 8)])
def test_mirror_is_common_centroid(ref, tail):
    rows = plan.core_plan(sizing(mirror__ref_units=ref, mirror__tail_units=tail))["mirror"]["rows"]
    assert all(row[0] == row[-1] == "D" for row in rows)
    assert len({len(row) for row in rows}) == 1
    counts = plan.label_counts({"rows": rows})
    assert counts["R"] == ref and counts["T"] == tail
    ref_at  = centroid(rows, "R")
    tail_at = centroid(rows, "T")
    assert ref_at == pytest.approx(tail_at, abs=1e-9)


def test_mirror_default_rows():
    rows = plan.core_plan(sizing())["mirror"]["rows"]
    assert [" ".join(row) for row in rows] == ["D T T T T T R T T T T T D"] * 2


def test_mirror_refuses_two_odd_counts():
    refused(sizing(mirror__ref_units=1, mirror__tail_units=9), "both odd")


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
def test_odd_pair_fingers_are_refused():
    refused(sizing(pair__fingers=47), "core.pair.fingers", "even")


@pytest.mark.parametrize("group, key", [(group, key) for group, keys in plan.KEYS.items() for key in keys])
def test_missing_key_is_refused(group, key):
    data = sizing()
    del data["core"][group][key]
    refused(data, f"missing core.{group}.{key}")


@pytest.mark.parametrize("value", ["48", None, True, -2, 0, float("nan"), [48]])
def test_garbled_value_is_refused(value):
    refused(sizing(pair__fingers=value), "core.pair.fingers")


@pytest.mark.parametrize("data", [{}, {"core": []}, {"core": {"pair": {}}}, [], "core"])
def test_garbled_sizing_is_refused(data):
    refused(data, "sizing")


def test_fractional_count_is_refused():
    refused(sizing(mirror__tail_units=20.5), "core.mirror.tail_units", "whole")


def test_off_grid_size_is_refused():
    refused(sizing(pair__finger_um=2.003), "core.pair.finger_um", "grid")


def test_limits_are_kept_just_past_the_edge():
    plan.core_plan(sizing(pair__length_um=0.13))
    refused(sizing(pair__length_um=0.125), "core.pair.length_um", "under")

    plan.core_plan(sizing(pair__finger_um=0.5))
    refused(sizing(pair__finger_um=0.495), "core.pair.finger_um", "under")

    plan.core_plan(sizing(mirror__unit_w_um=1.0, mirror__unit_ng=2))
    refused(sizing(mirror__unit_w_um=0.99, mirror__unit_ng=2), "core.mirror.unit_w_um")

    plan.core_plan(sizing(reference__rppd_w_um=0.5))
    refused(sizing(reference__rppd_w_um=0.495), "core.reference.rppd_w_um", "under")


def test_finger_off_the_10nm_grid_is_refused():
    refused(sizing(mirror__unit_w_um=3.015, mirror__unit_ng=3), "10 nm")


def test_command_line(tmp_path, capsys):
    out = tmp_path / "plan.json"
    assert plan.main([str(DEFAULT), str(out)]) == 0
    assert json.loads(out.read_text()) == plan.core_plan(sizing())

    bad = tmp_path / "bad.json"
    bad.write_text('{"core": {"pair": ')
    assert plan.main([str(bad), str(tmp_path / "never.json")]) == 1
    assert plan.main([str(tmp_path / "absent.json"), str(tmp_path / "never.json")]) == 1
    assert not (tmp_path / "never.json").exists()
    assert "plan:" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
INSTANCE = re.compile(r"^X(\S+)\s+(.*?)\s+(sg13_lv_nmos|sg13_lv_pmos|rppd)\s+(.*)$")


def parsed(text):
    devices = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match:
            name, nets, model, params = match.groups()
            values = dict(item.split("=") for item in params.split())
            devices[name] = {"nets": nets.split(), "model": model,
                             **{key: value for key, value in values.items()}}
    return devices


def micro(value):
    assert value.endswith("u"), value
    return float(value[:-1])


def test_netlist_header_and_ports():
    text = netlist.core_netlist(plan.core_plan(sizing()))
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert "Generated by" in lines[1]
    assert lines[2] == ".subckt leantank_core VDD VSS PD OSCP OSCM"
    assert lines[-1] == ".ends leantank_core"


@pytest.mark.parametrize("path", [DEFAULT, SMALL])
def test_netlist_devices_equal_the_plan(path):
    layout = plan.core_plan(sizing(path))
    devices = parsed(netlist.core_netlist(layout))

    expected = 0
    for key in ("pair", "mirror"):
        array = layout[key]
        unit = array["unit"]
        for label, units in plan.label_counts(array).items():
            device = array["devices"][label]
            line = devices[device["name"]]
            expected += 1
            assert line["model"] == device["model"]
            assert line["nets"] == [device[pin] for pin in ("d", "g", "s", "b")]
            assert micro(line["w"]) == pytest.approx(units * unit["w_um"])
            assert micro(line["l"]) == pytest.approx(unit["l_um"])
            assert int(line["ng"]) == units * unit["ng"]

    for device in layout["reference"]["devices"].values():
        line = devices[device["name"]]
        expected += 1
        assert micro(line["w"]) == pytest.approx(device["w_um"])
        assert micro(line["l"]) == pytest.approx(device["l_um"])
    assert len(devices) == expected


def test_netlist_pair_width_follows_the_sizing():
    data = sizing(pair__fingers=32, pair__finger_um=1.5)
    devices = parsed(netlist.core_netlist(plan.core_plan(data)))
    assert micro(devices["MA"]["w"]) == pytest.approx(48.0)
    assert micro(devices["MB"]["w"]) == pytest.approx(48.0)
    assert int(devices["MA"]["ng"]) == 32


def test_netlist_reference_wiring():
    devices = parsed(netlist.core_netlist(plan.core_plan(sizing())))
    assert devices["MSW"]["nets"] == ["SW", "PD", "VDD", "VDD"]
    assert devices["MSW"]["model"] == "sg13_lv_pmos"
    assert devices["RREF"]["nets"] == ["SW", "NBIAS", "VSS"]
    assert devices["MPDN"]["nets"] == ["NBIAS", "PD", "VSS", "VSS"]


def test_netlist_refuses_a_garbled_plan():
    layout = plan.core_plan(sizing())
    broken = copy.deepcopy(layout)
    del broken["pair"]["unit"]
    with pytest.raises(KeyError):
        netlist.core_netlist(broken)
