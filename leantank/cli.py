# ------------------------------------------------------------------------------
# cli.py    leantank command line
# ------------------------------------------------------------------------------
import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import corners as corner_table
from . import spec as tank_spec
from .layout.plan import PlanError
from .ngspice import SimulationError
from .report import ReportError

ROOT    = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "specs" / "ism_2g4.toml"
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def build_folder(spec, base):
    return Path(base) / spec.name


def read(path):
    """The specification, with the spiral's drawing rules checked before anything is written."""
    from .layout import spiral

    spec = tank_spec.load(path)
    try:
        spiral.winding(spec.inductor)
    except spiral.SpiralError as error:
        raise tank_spec.SpecError(f"{path}: {error}") from error
    return spec


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
def size(spec, base):
    from . import sizing

    folder = build_folder(spec, base)
    record = sizing.size_core(spec, corner_table.load(), Path(base) / "cache")
    folder.mkdir(parents=True, exist_ok=True)
    sizing.write(record, folder)
    return record


def draw(record, folder):
    from .layout import netlist, plan

    layout_plan = plan.core_plan(record)
    plan_path = folder / "plan.json"
    plan_path.write_text(json.dumps(layout_plan, indent=1) + "\n")
    (folder / "leantank_core.spice").write_text(netlist.core_netlist(layout_plan))

    if shutil.which("klayout") is None:
        raise SystemExit("leantank: klayout is not on PATH")
    gds = folder / "leantank_core.gds"
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT))
    done = subprocess.run(
        ["klayout", "-zz", "-r", str(ROOT / "leantank" / "layout" / "tiler.py"),
         "-rd", f"plan={plan_path}", "-rd", f"gds={gds}"],
        env=environment, capture_output=True, text=True)
    if done.returncode != 0 or not gds.is_file():
        sys.stderr.write(done.stdout + done.stderr)
        raise SystemExit(f"leantank: the tiler did not write {gds}")


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------
def command_check(arguments):
    spec = read(arguments.spec)
    print(f"{arguments.spec}: {spec.name} read without error")


def command_build(arguments):
    spec = read(arguments.spec)
    record = size(spec, arguments.build)
    draw(record, build_folder(spec, arguments.build))
    print(f"leantank: built {build_folder(spec, arguments.build)}")


def command_report(arguments):
    from . import report

    spec = tank_spec.load(arguments.spec)
    folder = build_folder(spec, arguments.build)
    try:
        record = json.loads((folder / "sizing.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"no readable sizing record in {folder} ({error.__class__.__name__}); "
                          f"run leantank build first") from error
    print(report.corner_table(record))
    print()
    print(report.typical_table(record, folder / "leantank_core.spice", folder / "report"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="leantank", description="LC VCO sizing on IHP SG13G2")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, text in (
            ("check",  command_check,  "read and validate a specification"),
            ("build",  command_build,  "size the core and draw its netlist and GDS"),
            ("report", command_report, "predictions beside ngspice at typical")):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("spec", nargs="?", default=str(DEFAULT))
        sub.set_defaults(function=function)

    arguments = parser.parse_args(argv)
    try:
        arguments.function(arguments)
    except tank_spec.SpecError as error:
        print(f"leantank: {error}", file=sys.stderr)
        return 2
    except (PlanError, ReportError, SimulationError) as error:
        print(f"leantank: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
