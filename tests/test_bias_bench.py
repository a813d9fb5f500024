# ------------------------------------------------------------------------------
# test_bias_bench.py    bias bench against the hand tail current
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from leantank import corners, ngspice, sizing, spec
from leantank.layout import netlist, plan

ROOT    = Path(__file__).resolve().parent.parent
BENCH   = ROOT / "benches" / "bias.sp"
DEFAULT = ROOT / "specs" / "ism_2g4.toml"

# rppd of the kit's typical corner: sheet, width bias and head resistance
RPPD_RSH_OHM   = 260.0
RPPD_DW_UM     = 0.006
RPPD_RZ_OHM_M  = 35e-6


def bench_deck(netlist_text, corner, extra=""):
    """The signoff deck with the corner and the cell put in front, as signoff does."""
    lines = BENCH.read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    body = body.replace(".endc", extra + "\n.endc")
    return "\n".join([title, ngspice.corner_header(corner), netlist_text, body])


def rppd_ohm(w_um, l_um):
    return RPPD_RSH_OHM * l_um / (w_um + RPPD_DW_UM) + 2 * RPPD_RZ_OHM_M / (w_um * 1e-6)


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    record = sizing.size_core(spec.load(DEFAULT), corners.load(), tmp_path_factory.mktemp("sizing"))
    return record, netlist.core_netlist(plan.core_plan(record))


def test_tail_ma_against_hand_value(core, tmp_path):
    record, text = core
    typical = corners.by_name("typical")
    values = ngspice.run(bench_deck(text, typical, 'echo "vgs = $&v(x1.nbias)"'), tmp_path)

    reference = record["core"]["reference"]
    mirror = record["core"]["mirror"]
    resistance = rppd_ohm(reference["rppd_w_um"], reference["rppd_l_um"])
    ratio = mirror["tail_units"] / mirror["ref_units"]
    hand = (typical.vdd - values["vgs"]) / resistance * ratio * 1e3
    print(f"\nVGS {values['vgs']:.3f} V, R {resistance:.0f} ohm, ratio {ratio:g}: "
          f"hand {hand:.3f} mA, bench tail_ma {values['tail_ma']:.3f} mA")

    # the switch drop and the mirror's VDS mismatch are left out by hand
    assert values["tail_ma"] == pytest.approx(hand, rel=0.10)
    # the tail with B1 high, and the core's own supply current then, beside the
    # sizing's figures of the same names
    predicted = record["predictions"]["typical"]
    print(f"bench tail_b1_ma {values['tail_b1_ma']:.3f} mA, sized {predicted['itail_b1_ma']:.3f} mA")
    assert values["tail_b1_ma"] == pytest.approx(predicted["itail_b1_ma"], rel=0.02)
    assert values["tail_ma"] == pytest.approx(predicted["itail_ma"], rel=0.02)
    units = mirror["tail_units"] + mirror["segment_units"]
    assert values["tail_b1_ma"] / values["tail_ma"] == pytest.approx(
        units / mirror["tail_units"], rel=0.03)
    print(f"bench core_dc_ma {values['core_dc_ma']:.3f} mA, sized {predicted['core_dc_ma']:.3f} mA, "
          f"with the {predicted['generator_ma']:.3f} mA bias generator {predicted['core_ma']:.3f} mA")
    assert values["core_dc_ma"] == pytest.approx(predicted["core_dc_ma"], rel=0.03)
    assert predicted["core_ma"] == pytest.approx(predicted["core_dc_ma"]
                                                 + predicted["generator_ma"])


def test_tail_ma_falls_to_nothing_with_pd_high(core, tmp_path):
    _, text = core
    deck = bench_deck(text, corners.by_name("typical")).replace("VPD  pd   0    0", "VPD  pd   0    {vdd}")
    values = ngspice.run(deck, tmp_path)
    assert abs(values["tail_ma"]) < 0.001
    assert abs(values["tail_b1_ma"]) < 0.001


def test_bench_without_the_cell_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(bench_deck("* no cell here", corners.by_name("typical")), tmp_path)


def test_bench_with_garbled_cell_fails(core, tmp_path):
    _, text = core
    garbled = text.replace("sg13_lv_nmos", "sg13_lv_nmox", 1)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(bench_deck(garbled, corners.by_name("typical")), tmp_path)
