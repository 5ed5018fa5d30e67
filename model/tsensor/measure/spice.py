"""Running ngspice in batch mode from the project's own scripts."""

import os
import re
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# process corner name -> library sections
SECTIONS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt"},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss"},
    "ff": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "dio": "dio_ff"},
}

# the three corners of the specification
CORNERS = {
    "typ": ("tt", 1.2, 27.0),
    "slow_cold": ("ss", 1.08, -40.0),
    "fast_hot": ("ff", 1.32, 125.0),
}


class SimulationError(RuntimeError):
    pass


def signoff_run():
    """Header, netlist, run folder and supply that signoff gives a command bench."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as exc:
        raise SimulationError(f"{exc.args[0]} is not set; run through signoff") from exc


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise SimulationError(f"process kit not found: {path}")
    return path


def model_dir():
    return kit_root() / "libs.tech" / "ngspice" / "models"


def header(corner):
    """Model libraries, temperature and supply of one named corner."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}")
    process, vdd, temp = CORNERS[corner]
    models = model_dir()
    lines = [f"* {corner}"]
    sections = SECTIONS[process]
    lines.append(f".lib {models}/cornerMOSlv.lib {sections['mos']}")
    lines.append(f".lib {models}/cornerRES.lib {sections['res']}")
    lines.append(f".lib {models}/cornerCAP.lib {sections['cap']}")
    lines.append(f".lib {models}/cornerHBT.lib {sections['hbt']}")
    lines.append(f".lib {models}/cornerDIO.lib {sections['dio']}")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        lines.append(f"osdi {osdi / name}")
    cells = kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice"
    lines.append(f"setcs sourcepath = ( $sourcepath {cells} )")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


ERROR_PATTERNS = [
    re.compile(r"^\s*error", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"unable to open", re.I),
    re.compile(r"could not find", re.I),
    re.compile(r"measure .* failed", re.I),
]


def run(deck_text, folder, name="run", timeout=3600):
    """Write a deck into folder, run ngspice on one thread and return its log.

    Any error line, a non-zero exit or a time-out raises SimulationError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"ngspice timed out after {timeout} s on {deck}") from exc
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck}; see {log}")
    for line in text.splitlines():
        if any(p.search(line) for p in ERROR_PATTERNS):
            raise SimulationError(f"ngspice reported '{line.strip()}' on {deck}; see {log}")
    return text
