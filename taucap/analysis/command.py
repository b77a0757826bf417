"""What our command benches share: signoff's files, a deck that includes them, and one ngspice run."""
import os
import shutil
import subprocess
import time
from pathlib import Path

from taucap import tech


class BenchError(RuntimeError):
    """signoff's files are missing, or ngspice failed."""


def signoff_files():
    """(netlist, header, folder) that signoff gives a command bench."""
    names = {name: os.environ.get(f"SIGNOFF_{name}", "") for name in ("NETLIST", "HEADER", "DIR")}
    if missing := [name for name, value in names.items() if not value]:
        raise BenchError(f"run under signoff: SIGNOFF_{', SIGNOFF_'.join(missing)} not set")
    for name in ("NETLIST", "HEADER"):
        if not Path(names[name]).is_file():
            raise BenchError(f"SIGNOFF_{name} = {names[name]}: no such file")
    return Path(names["NETLIST"]), Path(names["HEADER"]), Path(names["DIR"])


def with_includes(deck_text, header, netlist, note="", lines=""):
    """A deck's text with the header and the netlist included under its title line, and lines after them."""
    title, body = deck_text.split("\n", 1)
    return f"{title}{note}\n.include {Path(header).resolve()}\n.include {netlist}\n{lines}{body}"


def run_ngspice(folder, deck, text, log=None):
    """Writes the deck into folder beside the kit's .spiceinit and runs ngspice on it.

    Returns ngspice's output and the wall seconds of the run; its output and
    errors also go to the log, by default the deck's name with .log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck).write_text(text)
    shutil.copy(tech.kit_path(tech.SPICEINIT_FILE), folder / ".spiceinit")
    environment = {**os.environ, "PDK_ROOT": str(tech.pdk_root()), "PDK": tech.KIT}
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=environment)
    seconds = time.monotonic() - start
    log = folder / (log or Path(deck).with_suffix(".log").name)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice ended with {result.returncode}; see {log}")
    return result.stdout, seconds
