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
