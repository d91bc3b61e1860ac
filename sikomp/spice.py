"""ngspice runs of our own: model header for a corner, one batch run, and its printed figures."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PROCESSES = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str = "tt"
    vdd: float = 1.2
    temp: float = 25.0
    resistors_capacitors: str = ""

    @property
    def passives(self):
        return self.resistors_capacitors or PROCESSES[self.process]


CORNERS = {
    "typical": Corner("typical", "tt", 1.2, 25),
    "slow": Corner("slow", "ss", 1.08, 25),
    "fast": Corner("fast", "ff", 1.32, 25),
    "slow_cold": Corner("slow_cold", "ss", 1.08, -40),
    "slow_hot": Corner("slow_hot", "ss", 1.08, 85),
    "fast_cold": Corner("fast_cold", "ff", 1.32, -40),
    "fast_hot": Corner("fast_hot", "ff", 1.08, 85),
    "skewed_hot": Corner("skewed_hot", "sf", 1.08, 85),
    # crossings run outside sign-off by make crossings
    "slow_cold_high": Corner("slow_cold_high", "ss", 1.32, -40),
    "skewed_cold": Corner("skewed_cold", "sf", 1.08, -40),
    "fs_cold": Corner("fs_cold", "fs", 1.08, -40),
    "fs_hot": Corner("fs_hot", "fs", 1.08, 85),
    "fast_cold_wcs": Corner("fast_cold_wcs", "ff", 1.32, -40, "wcs"),
    "slow_hot_bcs": Corner("slow_hot_bcs", "ss", 1.08, 85, "bcs"),
}


def corner(name, temp=None, vdd=None):
    """A named corner, or a bare process name, with the temperature and supply overridden where given."""
    base = CORNERS.get(name) or Corner(name, name)
    if base.process not in PROCESSES:
        raise ValueError(f"unknown corner or process: {name}")
    return Corner(base.name, base.process, base.vdd if vdd is None else float(vdd),
                  base.temp if temp is None else float(temp), base.resistors_capacitors)


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def header(c, mismatch_seed=None):
    """Model sections, seed, temperature and vdd for one corner. A seed of 0 or None gives nominal models."""
    models = kit() / "libs.tech/ngspice/models"
    suffix = "_mismatch" if mismatch_seed else ""
    passive = c.passives
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{c.process}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{c.process}{suffix}",
        f".lib {models}/cornerRES.lib res_{passive}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{passive}{suffix}",
        f".lib {models}/cornerHBT.lib hbt_{passive}{suffix}",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".option seed={mismatch_seed or 1}",
        f".temp {c.temp:g}",
        f".param vdd={c.vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def init_folder(folder):
    """A .spiceinit that loads the kit's OSDI models, in the run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((kit() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise RuntimeError(f"no OSDI models under {kit()}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


# A failed run leaves one of these in the log, and its printed numbers are worthless.
_FATAL = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open input file|too (few|many) parameters for subcircuit|undefined parameter",
                    re.I | re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


class SpiceError(RuntimeError):
    pass


def run(deck_text, folder, name="run", timeout_s=3600):
    """Write and run one batch deck in folder. Returns the log, and raises SpiceError on any failure."""
    folder = init_folder(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    # ROOT serves the $ROOT of the decks' nested includes, as it does under sign-off
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", ROOT=str(ROOT))
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=env, timeout=timeout_s)
    text = log.read_text(errors="replace")
    bad = [line.strip()[:160] for line in text.splitlines() if _FATAL.search(line)]
    if done.returncode != 0 or bad:
        raise SpiceError(f"ngspice failed in {deck} (exit {done.returncode}): {'; '.join(bad[:3])}")
    return text


def values(text):
    """Every 'name = number' line of a log, the last of each name winning."""
    found = {}
    for key, number in _VALUE.findall(text):
        found[key.lower()] = float(number)
    return found
