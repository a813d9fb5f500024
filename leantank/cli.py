# ------------------------------------------------------------------------------
# cli.py    leantank command line
# ------------------------------------------------------------------------------
import argparse
import dataclasses
import hashlib
import json
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import corners as corner_table
from . import kit
from . import spec as tank_spec
from .layout.plan import PlanError
from .ngspice import SimulationError
from .report import ReportError

ROOT    = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "specs" / "ism_2g4.toml"
SPIRAL  = "leantank_spiral"
TILER_TIMEOUT_S = 600


class BuildError(RuntimeError):
    pass


def build_folder(spec, base):
    return Path(base) / spec.name


def digest(spec):
    """Digest of the specification's values, so comments and layout of the file do not count."""
    text = json.dumps(dataclasses.asdict(spec), sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def read(path):
    """The specification, with the spiral's drawing rules checked before anything is written."""
    from .layout import spiral

    spec = tank_spec.load(path)
    try:
        spiral.winding(spec.inductor)
    except spiral.SpiralError as error:
        raise tank_spec.SpecError(f"{path}: {error}") from error
    return spec


def load_record(spec, path, base):
    """The sizing record of this specification, refused when it was sized from another."""
    folder = build_folder(spec, base)
    rebuild = f"run leantank build {path} (make SPEC={path})"
    try:
        record = json.loads((folder / "sizing.json").read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"no readable sizing record in {folder} "
                          f"({error.__class__.__name__}); {rebuild}") from error
    found = record.get("spec_digest") if isinstance(record, dict) else None
    if found != digest(spec):
        raise ReportError(f"{folder / 'sizing.json'} was sized from another specification "
                          f"than {path}; {rebuild}")
    return record


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
def size(spec, base):
    """Sizing record of spec, written to its folder only when the sizing succeeds.

    Every build runs its ngspice decks in a run folder of its own under
    base/runs, and shares the unit cache in base/cache.
    """
    from . import sizing

    runs = Path(base) / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f"{spec.name}.", dir=runs))
    try:
        record = sizing.size_core(spec, corner_table.load(), work,
                                  cache=Path(base) / "cache" / "units")
    except tank_spec.SpecError:
        shutil.rmtree(work, ignore_errors=True)
        raise
    shutil.rmtree(work, ignore_errors=True)

    record = {"spec_digest": digest(spec), **record}
    folder = build_folder(spec, base)
    folder.mkdir(parents=True, exist_ok=True)
    sizing.write(record, folder)
    return record


def draw_core(record, folder):
    from .layout import netlist, plan

    layout_plan = plan.core_plan(record)
    plan_path = folder / "plan.json"
    plan_path.write_text(json.dumps(layout_plan, indent=1) + "\n")
    (folder / "leantank_core.spice").write_text(netlist.core_netlist(layout_plan))

    tile(plan_path, folder / "leantank_core.gds")


def draw_tune(record, folder):
    """leantank_tune's plan, netlist and GDS from the sizing record's tuning cell."""
    from .layout import tune

    layout_plan = tune.tune_plan(record)
    plan_path = folder / "tune_plan.json"
    plan_path.write_text(json.dumps(layout_plan, indent=1) + "\n")
    (folder / "leantank_tune.spice").write_text(tune.tune_netlist(layout_plan))
    tile(plan_path, folder / "leantank_tune.gds", script="tune_tiler.py")


def tile(plan_path, gds, script="tiler.py"):
    """A cell's GDS from its layout plan, drawn by a tiler script of leantank/layout in KLayout."""
    if shutil.which("klayout") is None:
        raise BuildError("klayout is not on PATH")
    gds = Path(gds)
    gds.unlink(missing_ok=True)
    try:
        done = subprocess.run(
            ["klayout", "-zz", "-r", str(ROOT / "leantank" / "layout" / script),
             "-rd", f"plan={plan_path}", "-rd", f"gds={gds}"],
            env=kit.environment(), capture_output=True, text=True, timeout=TILER_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BuildError(f"the tiler ran past {TILER_TIMEOUT_S} s on {plan_path}") from error
    if done.returncode != 0 or not gds.is_file():
        sys.stderr.write(done.stdout + done.stderr)
        raise BuildError(f"the tiler did not write {gds}")
    return gds


def draw_spiral(spec, folder):
    """The spiral's GDS, netlist and own extraction, on a deck copy in folder."""
    from . import extract, lvs
    from .layout import spiral

    shape = spiral.winding(spec.inductor)
    gds, netlist = folder / f"{SPIRAL}.gds", folder / f"{SPIRAL}.spice"
    spiral.build(shape).write(str(gds))
    netlist.write_text(spiral.netlist(shape, spec.name))

    try:
        deck = lvs.make_deck(folder / "lvs_deck")
        totals = extract.extract(SPIRAL, gds, netlist, folder / f"{SPIRAL}_extracted.spice",
                                 deck=deck, work=folder / f"{SPIRAL}.extract")
    except (lvs.LvsError, extract.ExtractError) as error:
        raise BuildError(f"{SPIRAL}: {error}") from error
    print(extract.report(SPIRAL, totals))


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------
def command_check(arguments):
    spec = read(arguments.spec)
    print(f"{arguments.spec}: {spec.name} read without error")


def command_folder(arguments):
    print(build_folder(read(arguments.spec), arguments.build))


def command_build(arguments):
    spec = read(arguments.spec)
    record = size(spec, arguments.build)
    folder = build_folder(spec, arguments.build)
    draw_core(record, folder)
    draw_tune(record, folder)
    draw_spiral(spec, folder)
    print(f"leantank: built {folder}")


def command_lvs(arguments):
    from . import lvs

    spec = read(arguments.spec)
    folder = build_folder(spec, arguments.build)
    load_record(spec, arguments.spec, arguments.build)
    try:
        result = lvs.run_spiral(folder / f"{SPIRAL}.gds", folder / f"{SPIRAL}.spice",
                                folder / "lvs" / SPIRAL, deck=folder / "lvs_deck")
    except lvs.LvsError as error:
        raise BuildError(f"{SPIRAL}: {error}") from error
    print(lvs.describe(result))
    if not result.matched:
        raise BuildError(f"{SPIRAL}: the own LVS does not match")


def command_report(arguments):
    from . import report

    spec = read(arguments.spec)
    folder = build_folder(spec, arguments.build)
    record = load_record(spec, arguments.spec, arguments.build)
    for table in (report.target_lines, report.corner_table, report.settings_table,
                  report.budget_table, report.tune_table, report.bank_table,
                  report.spiral_table, report.coverage_table, report.estimates_table):
        print(table(record))
    print(report.typical_table(record, folder / "leantank_core.spice", folder / "report"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="leantank", description="LC VCO sizing on IHP SG13G2")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, text in (
            ("check",  command_check,  "read and validate a specification"),
            ("folder", command_folder, "print the folder that a build writes"),
            ("build",  command_build,  "size the block, draw the core, tuning cell and spiral"),
            ("lvs",    command_lvs,    "own LVS of the built spiral"),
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
    except (BuildError, PlanError, ReportError, SimulationError) as error:
        print(f"leantank: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
