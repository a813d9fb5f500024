# ------------------------------------------------------------------------------
# kit.py    IHP SG13G2 paths and shared run helpers
# ------------------------------------------------------------------------------
import os
import re
import signal
from pathlib import Path

NAME      = "ihp-sg13g2"
PDK_ROOT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
ROOT      = PDK_ROOT / NAME
SPICEINIT = ROOT / "libs.tech" / "ngspice" / ".spiceinit"
MODELS    = ROOT / "libs.tech" / "ngspice" / "models"
KLAYOUT   = ROOT / "libs.tech" / "klayout"
LVS_DECK  = KLAYOUT / "tech" / "lvs"
MAGICRC   = ROOT / "libs.tech" / "magic" / f"{NAME}.magicrc"


def corner_param(path, section, name):
    """A .param of one .LIB section of a kit corner library; ValueError where
    the file, the section or the parameter is missing."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path} ({error.strerror})") from error
    block = re.search(rf"^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    found = block and re.search(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*([0-9.eE+-]+)\s*$",
                                block.group(1), re.MULTILINE)
    if not found:
        raise ValueError(f"no {name} in {section} of {path}")
    return float(found.group(1))


def lvs_deck(pdk_root=PDK_ROOT, name=NAME):
    """The kit's KLayout LVS deck under another root or kit name, for tests."""
    return Path(pdk_root) / name / "libs.tech" / "klayout" / "tech" / "lvs"


def environment(**extra):
    """Environment of every tool run: the kit selected, KLayout's PCells found."""
    return dict(os.environ, PDK=NAME, PDK_ROOT=str(PDK_ROOT), KLAYOUT_PATH=str(KLAYOUT), **extra)


# ------------------------------------------------------------------------------
# Shared helpers
# ------------------------------------------------------------------------------
def stop(process):
    """Ends a run started with start_new_session, so its children go with it."""
    if process.poll() is None:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()


def net_labels(name):
    """Labels of one extracted net; KLayout joins them with '|', the kit's deck with ','."""
    return [part for part in re.split(r"[,|]", name) if part]
