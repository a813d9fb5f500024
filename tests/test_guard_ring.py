# ------------------------------------------------------------------------------
# test_guard_ring.py    guard-ring check on drawn test layouts
# ------------------------------------------------------------------------------
import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rules" / "guard_ring.py"
CASES  = ROOT / "tests" / "cases" / "guard_ring" / "make_cases.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


guard_ring = load("guard_ring", SCRIPT)
make_cases = load("make_cases", CASES)


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring")
    return {name: make_cases.draw(name, folder) for name in make_cases.CASES}


def run(*args):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout.strip().splitlines()


# ------------------------------------------------------------------------------
# Ring shape and net
# ------------------------------------------------------------------------------
def test_clean_ring_passes(layouts):
    result = guard_ring.inspect(layouts["clean"])
    assert result.failures == []
    assert result.rings == 1
    assert result.net == "VSS"
    assert result.greatest_um == pytest.approx(7.0, abs=1e-9)


def test_clean_ring_passes_by_command(layouts):
    code, lines = run(layouts["clean"])
    assert code == 0
    assert lines[-1].startswith("guard_ring: pass rings 1, net VSS, greatest distance 7.0000 um")


def test_ring_with_gap_fails(layouts):
    assert guard_ring.check(layouts["open_ring"]) == [
        "ring is open, no closed ptap ring encloses the pair"]


def test_ring_with_gap_fails_by_command(layouts):
    code, lines = run(layouts["open_ring"], "--top", "leantank_core", "--pair", "leantank_pair")
    assert code == 1
    assert lines == ["guard_ring: FAIL ring is open, no closed ptap ring encloses the pair"]


def test_missing_ring_fails(layouts):
    assert guard_ring.check(layouts["no_ring"]) == ["no ring encloses the pair"]


def test_ring_around_part_of_pair_fails(layouts):
    assert guard_ring.check(layouts["partial"]) == [
        "ring encloses only part of the pair's N+ active"]


def test_two_closed_rings_fail(layouts):
    assert guard_ring.check(layouts["double_ring"]) == [
        "2 closed ptap rings enclose the pair, expected one"]


def test_ring_on_vdd_fails(layouts):
    assert guard_ring.check(layouts["wrong_net"]) == ["ring on net VDD, not VSS"]


def test_ring_shorted_to_vdd_fails(layouts):
    assert guard_ring.check(layouts["shorted"]) == ["ring net VSS also carries VDD"]


def test_unlabelled_ring_fails(layouts):
    assert guard_ring.check(layouts["unlabelled"]) == ["ring on an unlabelled net, not VSS"]


def test_ring_tied_through_metal2_passes(layouts):
    result = guard_ring.inspect(layouts["via_metal2"])
    assert result.failures == []
    assert result.net == "VSS"


def test_ring_drawn_in_pair_cell_passes(layouts):
    assert guard_ring.check(layouts["ring_in_pair"]) == []


def test_device_cell_shared_outside_pair_passes(layouts):
    result = guard_ring.inspect(layouts["shared_device"])
    assert result.failures == []
    assert result.greatest_um == pytest.approx(7.0, abs=1e-3)


def test_outer_closed_ring_on_vdd_fails(layouts):
    result = guard_ring.inspect(layouts["outer_closed"])
    assert result.failures == ["ring on net VDD, not VSS"]
    assert result.greatest_um == pytest.approx(10.0, abs=1e-9)


def test_inner_closed_ring_on_vss_passes(layouts):
    result = guard_ring.inspect(layouts["inner_closed"])
    assert result.failures == []
    assert result.net == "VSS"
    assert result.greatest_um == pytest.approx(7.0, abs=1e-9)


def test_unplaced_pair_fails(layouts):
    assert guard_ring.check(layouts["pair_unplaced"]) == [
        "pair leantank_pair placed 0 times under leantank_core, expected once"]


def test_pair_placed_twice_fails(layouts):
    assert guard_ring.check(layouts["pair_twice"]) == [
        "pair leantank_pair placed 2 times under leantank_core, expected once"]


# ------------------------------------------------------------------------------
# LU.b distance
# ------------------------------------------------------------------------------
def test_ring_at_limit_passes(layouts):
    result = guard_ring.inspect(layouts["far_20000"])
    assert result.failures == []
    assert result.greatest_um == pytest.approx(20.0, abs=1e-9)


def test_ring_one_grid_step_past_limit_fails(layouts):
    result = guard_ring.inspect(layouts["far_20005"])
    assert result.greatest_um == pytest.approx(20.005, abs=1e-9)
    assert result.failures == ["N+ active 20.0050 um from the ring, beyond LU.b 20.000 um"]


def region(*boxes):
    shapes = db.Region()
    for box in boxes:
        shapes.insert(db.Box(*box))
    return shapes.merged()


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_greatest_distance_picks_farther_stripe(order):
    hole = db.Polygon(db.Box(0, 0, 60000, 40000))
    stripes = [(1000, 1000, 3000, 39000), (28000, 18000, 32000, 22000)]
    assert guard_ring.greatest_distance(region(stripes[0]), hole) == pytest.approx(3000)
    assert guard_ring.greatest_distance(region(stripes[1]), hole) == pytest.approx(20000)
    both = region(*(stripes[index] for index in order))
    assert guard_ring.greatest_distance(both, hole) == pytest.approx(20000)


def test_greatest_distance_near_reflex_corner():
    hole = db.Polygon([db.Point(0, 0), db.Point(40000, 0), db.Point(40000, 20000),
                       db.Point(20000, 20000), db.Point(20000, 40000), db.Point(0, 40000)])
    found = guard_ring.greatest_distance(region((11000, 11000, 13000, 13000)), hole)
    assert found == pytest.approx(20000 * (2 - math.sqrt(2)), abs=1e-6)


# ------------------------------------------------------------------------------
# Inputs that stop the check
# ------------------------------------------------------------------------------
def test_missing_gds_fails(tmp_path, capsys):
    with pytest.raises(guard_ring.GuardRingError, match="not found"):
        guard_ring.check(tmp_path / "absent.gds")
    assert guard_ring.main([str(tmp_path / "absent.gds")]) == 2
    assert capsys.readouterr().out.startswith("guard_ring: FAIL GDS not found")


def test_garbage_gds_fails_by_command(tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(guard_ring.GuardRingError, match="unreadable"):
        guard_ring.check(garbage)
    code, lines = run(garbage)
    assert code == 2
    assert lines[-1].startswith("guard_ring: FAIL GDS unreadable")


def test_missing_pair_cell_fails(layouts, capsys):
    with pytest.raises(guard_ring.GuardRingError, match="pair cell leantank_pair not found"):
        guard_ring.check(layouts["missing_pair"])
    assert guard_ring.main([str(layouts["missing_pair"])]) == 2
    assert "guard_ring: FAIL pair cell" in capsys.readouterr().out


def test_missing_top_cell_fails(layouts):
    with pytest.raises(guard_ring.GuardRingError, match="top cell leantank_absent not found"):
        guard_ring.check(layouts["clean"], top="leantank_absent")


def test_pair_without_n_active_fails(layouts, capsys):
    with pytest.raises(guard_ring.GuardRingError, match="no N\\+ active"):
        guard_ring.check(layouts["no_active"])
    assert guard_ring.main([str(layouts["no_active"])]) == 2
    assert "guard_ring: FAIL pair leantank_pair has no N+ active" in capsys.readouterr().out


def test_crash_fails_with_message(layouts, monkeypatch, capsys):
    def broken(*args):
        raise ValueError("bad polygon")

    monkeypatch.setattr(guard_ring, "inspect", broken)
    assert guard_ring.main([str(layouts["clean"])]) == 2
    assert capsys.readouterr().out == "guard_ring: FAIL check crashed: ValueError: bad polygon\n"
