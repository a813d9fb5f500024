# ------------------------------------------------------------------------------
# test_cli.py    command line refusals
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from leantank import cli

CASES = Path(__file__).parent / "cases" / "spec"


@pytest.mark.parametrize("case", sorted(path.name for path in CASES.glob("*.toml")))
def test_bad_spec_writes_nothing(case, tmp_path, capsys):
    build = tmp_path / "build"
    status = cli.main(["--build", str(build), "build", str(CASES / case)])

    assert status == 2
    message = capsys.readouterr().err.strip().splitlines()
    assert len(message) == 1 and message[0].startswith("leantank: ")
    assert not build.exists()


def test_missing_spec_writes_nothing(tmp_path, capsys):
    build = tmp_path / "build"
    status = cli.main(["--build", str(build), "build", str(tmp_path / "absent.toml")])

    assert status == 2
    assert "absent.toml" in capsys.readouterr().err
    assert not build.exists()


def test_check_reads_default(capsys):
    assert cli.main(["check"]) == 0
    assert "leantank" in capsys.readouterr().out


def test_report_without_build_fails(tmp_path, capsys):
    status = cli.main(["--build", str(tmp_path / "build"), "report"])

    assert status == 1
    message = capsys.readouterr().err.strip().splitlines()
    assert len(message) == 1 and "run leantank build first" in message[0]


def test_report_with_garbled_record_fails(tmp_path, capsys):
    folder = tmp_path / "build" / "leantank"
    folder.mkdir(parents=True)
    (folder / "sizing.json").write_text("{ not json")
    assert cli.main(["--build", str(tmp_path / "build"), "report"]) == 1
    assert "JSONDecodeError" in capsys.readouterr().err


def test_plan_refusal_is_one_line(tmp_path, capsys, monkeypatch):
    from leantank.layout import plan

    def refuse(record):
        raise plan.PlanError("sizing: core.pair.fingers is 3, must be even")

    monkeypatch.setattr(cli, "size", lambda spec, base: {"core": {}})
    monkeypatch.setattr(plan, "core_plan", refuse)
    assert cli.main(["--build", str(tmp_path / "build"), "build"]) == 1
    message = capsys.readouterr().err.strip().splitlines()
    assert message == ["leantank: sizing: core.pair.fingers is 3, must be even"]


def test_spiral_rule_refused_before_writing(tmp_path, capsys):
    text = (Path(__file__).parent.parent / "specs" / "ism_2g4.toml").read_text()
    narrow = tmp_path / "narrow_hole.toml"
    narrow.write_text(text.replace("outer_um  = 300", "outer_um  = 210"))
    build = tmp_path / "build"

    assert cli.main(["--build", str(build), "build", str(narrow)]) == 2
    message = capsys.readouterr().err.strip().splitlines()
    assert len(message) == 1 and "inductor.outer_um" in message[0]
    assert not build.exists()
