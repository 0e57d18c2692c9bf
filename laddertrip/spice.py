# ==============================================================================
# spice.py  ngspice runs of a command bench
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
RESULT = re.compile(r"^@\s+(\S+)\s+(.*)$")


class SpiceError(RuntimeError):
    """A simulation that failed or printed no usable result."""


class Run:
    """The run folder, kit header and cell netlist that signoff hands a command."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
                   if not environ.get(name)]
        if missing:
            raise SpiceError(f"not set: {', '.join(missing)}")
        self.folder  = Path(environ["SIGNOFF_DIR"])
        self.header  = Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
        self.vdd     = float(environ["SIGNOFF_VDD"])
        self.temp    = float(environ["SIGNOFF_TEMP"])
        self.corner  = environ["SIGNOFF_CORNER"]
        self.seed    = int(environ.get("SIGNOFF_SEED") or 1)
        self.gate    = None      # VG, set by the generator's run
        for path in (self.folder, self.header, self.netlist):
            if not path.exists():
                raise SpiceError(f"{path}: missing")

    # --------------------------------------------------------------------------
    # Decks
    # --------------------------------------------------------------------------

    def preamble(self, title, mismatch_seed=None):
        """Title, kit header and cells; a seed turns the kit's mismatch on."""
        header = self.header.read_text()
        if mismatch_seed is not None:
            header, switched = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0", ".param MC_MM_SWITCH=1", header)
            header, seeded = re.subn(r"(?im)^\.option\s+seed\s*=\s*\d+", f".option seed={mismatch_seed}", header)
            if switched != 1 or seeded != 1:
                raise SpiceError(f"{self.header}: no mismatch switch or seed line to set")
        return f"{title}\n{header}\n.include {self.netlist}\n"

    def simulate(self, name, deck, cwd=None):
        """Run one deck in batch mode and return its '@ key values' lines."""
        folder = Path(cwd) if cwd else self.folder
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{name}.sp"
        log = folder / f"{name}.log"
        path.write_text(deck)
        # stderr apart, because ngspice's notes can land inside an echoed line
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        log.write_text(done.stdout + "\n" + done.stderr)
        fatal = [line for line in (done.stdout + "\n" + done.stderr).splitlines()
                 if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE)
                 or "simulation(s) aborted" in line or "doAnalyses:" in line]
        if done.returncode != 0 or fatal:
            raise SpiceError(f"{log}: ngspice failed ({done.returncode}): {'; '.join(fatal[:3])}")
        return results(done.stdout, log)


def results(text, source="output"):
    """'@ key v1 v2 ...' lines as a dict of float lists; a repeated key fails."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        key, words = match.group(1), match.group(2).split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SpiceError(f"{source}: cannot read '{line.strip()}'") from None
        if key in found:
            raise SpiceError(f"{source}: {key} printed twice")
        found[key] = values
    return found


def need(found, key, count=1, source="output"):
    """Exactly count finite values under key."""
    values = found.get(key)
    if values is None:
        raise SpiceError(f"{source}: no result {key}")
    if len(values) != count or any(value != value or abs(value) > 1e20 for value in values):
        raise SpiceError(f"{source}: {key} = {values}, expected {count} finite values")
    return values if count > 1 else values[0]


def without(path, prefixes=(".include",), title=False):
    """A deck or cell file's lines less those that start with a prefix (and its title)."""
    lines = Path(path).read_text().splitlines()[1 if title else 0:]
    return "\n".join(line for line in lines if not line.lower().startswith(prefixes))


def top_level():
    """The laddertrip subcircuit without its .include lines, for decks of cells."""
    return without(ROOT / "cells" / "laddertrip.spice")


def bench_include(name):
    return f".include {ROOT / 'benches' / 'include' / name}"
