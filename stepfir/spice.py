# ----------------------------------------------------------------------
# spice.py   decks of command benches and their ngspice runs
# ----------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from stepfir.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def environment():
    """Header, netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; run the bench through signoff")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    return header, netlist, folder


def _expand(path, dropped, seen):
    """Lines of a deck with the project's own includes written out in place.

    Schematics of the blocks in `dropped` are left out, because the
    netlist that signoff configured holds those blocks.
    """
    path = Path(path)
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        found = INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        target = Path(found.group(1))
        if target.parent == ROOT / "cells" and target.stem in dropped:
            lines.append(f"* {target.name}: from the configured netlist")
        elif target.suffix in (".spice", ".sp") and ROOT in target.parents:
            lines += _expand(target, dropped, seen | {path})
        else:
            lines.append(line)
    return lines


def compose(deck, out, header, netlist, dropped, options=None):
    """A run deck: title, signoff's header and netlist, then the deck's body.

    `options`, an .option line, follows the header and so overrides its
    settings of the same names.
    """
    lines = _expand(deck, set(dropped), set())
    if not lines or lines[0].lstrip().startswith((".", "*")):
        raise MeasureError(f"{deck}: no title line")
    body = [lines[0], f".include {header}"] + ([options] if options else []) + [f".include {netlist}"] + lines[1:]
    Path(out).write_text("\n".join(body) + "\n")


def prepare(folder):
    """ngspice's start-up file in `folder`, written only where it differs.

    Runs that share a folder side by side then never read it half written.
    """
    init = Path(folder) / ".spiceinit"
    if not init.is_file() or init.read_text() != SPICEINIT:
        init.write_text(SPICEINIT)


def run(deck, folder, log):
    """ngspice in batch in `folder`; a failed run raises with the log's tail."""
    folder = Path(folder)
    prepare(folder)
    with open(folder / log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder,
                              stdout=handle, stderr=subprocess.STDOUT).returncode
    text = (folder / log).read_text()
    failed = [line for line in text.splitlines()
              if re.search(r"\berror\b|Timestep too small|aborted", line, re.IGNORECASE)
              and "no error" not in line.lower()]
    if code != 0 or failed:
        tail = "\n".join((failed or text.splitlines())[-8:])
        raise MeasureError(f"ngspice failed on {deck} (exit {code}):\n{tail}")
    return text


def printed(text, names):
    """Values of `name = number` lines that ngspice's print wrote."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
        if not found:
            raise MeasureError(f"ngspice printed no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise MeasureError(f"unreadable {name} = {found[-1]}") from None
    return values
