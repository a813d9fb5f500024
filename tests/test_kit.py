# ------------------------------------------------------------------------------
# test_kit.py    kit paths and the shared run helpers
# ------------------------------------------------------------------------------
import subprocess
import sys
import time

import pytest

from leantank import kit


def test_paths_lie_under_one_kit():
    for path in (kit.SPICEINIT, kit.MODELS, kit.KLAYOUT, kit.LVS_DECK, kit.MAGICRC):
        assert kit.ROOT in path.parents
    assert kit.lvs_deck() == kit.LVS_DECK
    assert kit.lvs_deck("/tmp", "nokit").parts[-5:-2] == ("nokit", "libs.tech", "klayout")


def test_environment_selects_the_kit():
    environment = kit.environment(OMP_NUM_THREADS="1")
    assert environment["PDK"] == "ihp-sg13g2"
    assert environment["KLAYOUT_PATH"] == str(kit.KLAYOUT)
    assert environment["OMP_NUM_THREADS"] == "1"


def test_net_labels_take_both_separators():
    assert kit.net_labels("LA,OSCP") == ["LA", "OSCP"]
    assert kit.net_labels("LC|VDD") == ["LC", "VDD"]
    assert kit.net_labels("VSS") == ["VSS"]
    assert kit.net_labels(",|") == []


def living_members(group):
    """Members of a process group that are not yet ended; a zombie left to a
    container's init that does not reap counts as ended."""
    found = subprocess.run(["pgrep", "-g", str(group)], capture_output=True, text=True)
    living = []
    for pid in found.stdout.split():
        try:
            state = open(f"/proc/{pid}/stat").read().rsplit(")", 1)[1].split()[0]
        except (FileNotFoundError, ProcessLookupError):
            continue
        if state not in ("Z", "X"):
            living.append(pid)
    return living


def members_once(group, count):
    """Living members of the group once there are count of them, looking up to 100 times."""
    for _ in range(100):
        living = living_members(group)
        if len(living) == count:
            break
        time.sleep(0.01)
    return living


def test_stop_ends_the_whole_group():
    # the shell's child sleeps on after the shell itself is killed unless the group goes
    process = subprocess.Popen(["sh", "-c", "sleep 60 & wait"], start_new_session=True)
    assert len(members_once(process.pid, 2)) == 2
    kit.stop(process)
    assert process.poll() is not None
    # the signal reaches the orphaned child a moment after the shell is reaped
    assert members_once(process.pid, 0) == []
    kit.stop(process)


def test_a_zombie_counts_as_ended():
    # an exited child not yet reaped is what a container's init leaves behind
    process = subprocess.Popen(["true"], start_new_session=True)
    for _ in range(100):
        found = subprocess.run(["pgrep", "-g", str(process.pid)], capture_output=True, text=True)
        state = open(f"/proc/{process.pid}/stat").read().rsplit(")", 1)[1].split()[0]
        if state == "Z":
            break
        time.sleep(0.01)
    assert state == "Z" and found.stdout.split() == [str(process.pid)]
    assert living_members(process.pid) == []
    process.wait()


def test_corner_param_reads_one_section(tmp_path):
    library = tmp_path / "corner.lib"
    library.write_text(".LIB low\n.param scale = 0.9\n.ENDL\n.LIB high\n.param scale = 1.1\n.ENDL\n")
    assert kit.corner_param(library, "low", "scale") == 0.9
    assert kit.corner_param(library, "high", "scale") == 1.1
    for section, name in (("middle", "scale"), ("low", "other")):
        with pytest.raises(ValueError):
            kit.corner_param(library, section, name)
    with pytest.raises(ValueError):
        kit.corner_param(tmp_path / "missing.lib", "low", "scale")
