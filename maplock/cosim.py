# ----------------------------------------------------------------------------
# cosim.py   compiled ring and logic library for a run folder
# ----------------------------------------------------------------------------

import re
import subprocess

from maplock import spice

LIBRARY = spice.ROOT / "build" / "cosim" / "maplock_cosim.so"


def rtl_sources():
    """The RTL_SV list of the Makefile, so a bench compiles what make does."""
    text = (spice.ROOT / "Makefile").read_text()
    match = re.search(r"(?m)^RTL_SV\s*:?=((?:.*\\\n)*.*)$", text)
    if match is None:
        raise spice.SimulationError("the Makefile has no RTL_SV list")
    return match[1].replace("\\\n", " ").split()


def compile_ring(work):
    """model/ring.va compiled by OpenVAF into the run folder."""
    osdi = work / "ring.osdi"
    built = subprocess.run(["openvaf", str(spice.ROOT / "model" / "ring.va"), "-o", str(osdi)],
                           capture_output=True, text=True)
    if built.returncode != 0 or not osdi.is_file():
        raise spice.SimulationError(f"openvaf failed on model/ring.va: {built.stderr.strip()[-400:]}")
    return osdi


def link_logic(work, library=LIBRARY):
    """The logic library linked beside the decks, because d_cosim takes it
    by a relative path. A library older than its sources would simulate
    other logic, so it stops the bench."""
    if not library.is_file():
        raise spice.SimulationError(f"{library} is missing: run make cosim")
    sources = [spice.ROOT / "rtl" / "maplock_cosim.v"] + [spice.ROOT / name for name in rtl_sources()]
    newer = [path.name for path in sources if path.stat().st_mtime > library.stat().st_mtime]
    if newer:
        raise spice.SimulationError(f"{library} is older than {', '.join(newer)}: run make cosim")
    link = work / "maplock_cosim.so"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(library.resolve())
