# ------------------------------------------------------------------------------
# test_core_swing.py    predicted swing against a transient of the core
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from leantank import corners, inductor, ngspice, sizing, spec
from leantank.layout import netlist, plan

ROOT    = Path(__file__).resolve().parent.parent
DEFAULT = spec.load(ROOT / "specs" / "ism_2g4.toml")
CORNER  = "slow_hot"


def tank_deck(core_text, corner, l_diff_h, r_diff_ohm, c_node_f, load_f):
    """The schematic core in a series-RL tank with ideal capacitors, kicked once."""
    return "\n".join([
        f"* core swing at {corner.name}",
        ngspice.corner_header(corner),
        core_text,
        "VDD  vdd 0 {vdd}",
        "VPD  pd  0 0",
        "X1   vdd 0 pd oscp oscm leantank_core",
        f"L1   oscp lp {l_diff_h / 2:.6g}",
        f"R1   lp   vdd {r_diff_ohm / 2:.6g}",
        f"L2   oscm lm {l_diff_h / 2:.6g}",
        f"R2   lm   vdd {r_diff_ohm / 2:.6g}",
        f"C1   oscp 0 {c_node_f + load_f:.6g}",
        f"C2   oscm 0 {c_node_f + load_f:.6g}",
        "IK   0 oscp pulse(0 1u 1n 0.1n 0.1n 0.1n 1)",
        ".control",
        "set num_threads=1",
        "tran 5p 150n 0 5p",
        "let vd = v(oscp) - v(oscm)",
        "meas tran vmax max vd from=130n to=150n",
        "meas tran vmin min vd from=130n to=150n",
        "let swing = vmax - vmin",
        'echo "swing_vpp = $&swing"',
        ".endc",
        ".end",
    ])


def test_swing_prediction_at_weakest_corner(tmp_path):
    record = sizing.size_core(DEFAULT, corners.load(), tmp_path / "sizing")
    corner = corners.by_name(CORNER)
    predicted = record["predictions"][CORNER]

    spiral = inductor.Spiral(DEFAULT.inductor.outer_um, DEFAULT.inductor.turns,
                             DEFAULT.inductor.width_um, DEFAULT.inductor.space_um)
    model = inductor.model(spiral, corner)
    omega = 2 * math.pi * model.freq_hz
    c_node = 2 / (omega ** 2 * model.l_h) - predicted["cnm_ff"] * 1e-15
    deck = tank_deck(netlist.core_netlist(plan.core_plan(record)), corner,
                     model.l_h, model.r_ohm, c_node, DEFAULT.load.ff * 1e-15)

    values = ngspice.run(deck, tmp_path / "run")
    print(f"\n{CORNER}: predicted {predicted['swing_vpp']:.3f} Vpp, "
          f"transient {values['swing_vpp']:.3f} Vpp")

    # The tank here has no substrate branch, which the prediction counts.
    assert values["swing_vpp"] == pytest.approx(predicted["swing_vpp"], rel=0.10)
