# ============================================================================
# fitcache.py          Reuse of a fit deck's run when its inputs are the same
# ============================================================================
# A fit deck is run again only when something it reads has changed. Its key
# is a hash of the deck's text, the models header it includes, the
# subcircuits of the netlist that it instantiates, directly or through
# other subcircuits, the .spiceinit that ngspice reads, and ngspice's
# version. So a planted fault in gs_lpf reruns every deck that holds the
# filter, and reuses the DTC, ring and divider runs of the same corner. A
# mismatch sample has a header of its own (its seed), and so runs of its own.
# The runs are kept under build/fitcache, one folder a key, with the log and
# the files the deck wrote.

import hashlib
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "fitcache"

INCLUDE = re.compile(r"(?im)^\.include\s+(\S+)\s*$")
# a deck that co-simulates, or reads a file at run time, is never reused
UNCACHED = re.compile(r"(?i)d_cosim|file\s*=|\.lib\s")

hits = 0


class CacheError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlist closure
# ----------------------------------------------------------------------------

def joined(text):
    """Text with its continuation lines joined to the line they continue."""
    return re.sub(r"\n[ \t]*\+", " ", text)


def subcircuits(text):
    """{name: text} of every .subckt block, names in lower case."""
    blocks, name, lines = {}, None, []
    for line in joined(text).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            name, lines = words[1].lower(), [line]
        elif name is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                blocks[name] = "\n".join(lines)
                name = None
    if name is not None:
        raise CacheError(f"subcircuit {name} has no .ends")
    return blocks


def references(text):
    """Names that the x lines of text instantiate, in lower case."""
    found = set()
    for line in joined(text).splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word]
            if names:
                found.add(names[-1].lower())
    return found


def closure(deck_text, netlist_text):
    """The netlist's subcircuits that the deck reaches, as one text in name order."""
    blocks = subcircuits(netlist_text)
    waiting, reached = list(references(deck_text)), set()
    while waiting:
        name = waiting.pop()
        if name in reached or name not in blocks:
            continue
        reached.add(name)
        waiting += references(blocks[name])
    return "\n".join(blocks[name] for name in sorted(reached))


# ----------------------------------------------------------------------------
# Key
# ----------------------------------------------------------------------------

_version = {}


def ngspice_version():
    if "text" not in _version:
        done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
        if done.returncode != 0 or "ngspice" not in done.stdout:
            raise CacheError("ngspice --version gave no version")
        _version["text"] = done.stdout.strip()
    return _version["text"]


def spiceinit(folder):
    """The .spiceinit that ngspice reads in folder, or an empty text.

    Its sourcepath line names the project's folder, which a copy of the
    project moves; the fit decks include by full path, so that line is left
    out.
    """
    for place in (os.environ.get("SPICE_USERINIT_DIR"), folder, os.environ.get("HOME")):
        if place and (Path(place) / ".spiceinit").is_file():
            lines = (Path(place) / ".spiceinit").read_text().splitlines()
            return "\n".join(line for line in lines if not line.strip().lower().startswith("setcs sourcepath"))
    return ""


def key(text, folder, netlist):
    """The deck's key, or None for a deck that must always run."""
    if UNCACHED.search(text):
        return None
    digest = hashlib.sha256()
    body = INCLUDE.sub(".include", text)
    digest.update(body.encode())
    for path in INCLUDE.findall(text):
        content = Path(path).read_text()
        if netlist and Path(path).resolve() == Path(netlist).resolve():
            content = closure(body, content)
        digest.update(b"\0include\0" + content.encode())
    digest.update(b"\0spiceinit\0" + spiceinit(folder).encode())
    digest.update(b"\0ngspice\0" + ngspice_version().encode())
    return digest.hexdigest()


# ----------------------------------------------------------------------------
# Store and reuse
# ----------------------------------------------------------------------------

def snapshot(folder):
    """{file name: modification time} of the folder's files, to find what a run wrote."""
    return {path.name: path.stat().st_mtime_ns for path in Path(folder).iterdir() if path.is_file()}


def fetch(code, folder, name, outputs):
    """Copy a kept run's files and log into folder and return the log, or None.

    outputs are the files the caller reads; a kept run that lacks one is
    not used.
    """
    global hits
    if code is None:
        return None
    kept = CACHE / code
    if not (kept / "log").is_file() or not all((kept / output).is_file() for output in outputs):
        return None
    for path in kept.iterdir():
        if path.name != "log":
            shutil.copyfile(path, Path(folder) / path.name)
    log = (kept / "log").read_text(errors="replace")
    (Path(folder) / f"{name}.log").write_text(log)
    hits += 1
    return log


def store(code, folder, name, before):
    """Keep the files that a run wrote in folder, and its log, under its key.

    before is the folder's snapshot from ahead of the run. A key kept
    already stays as it is.
    """
    if code is None:
        return
    folder = Path(folder)
    written = [file for file, stamp in snapshot(folder).items()
               if before.get(file) != stamp and file not in (f"{name}.sp", f"{name}.log")]
    CACHE.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(dir=CACHE, prefix=".new-"))
    try:
        for file in written:
            shutil.copyfile(folder / file, staging / file)
        shutil.copyfile(folder / f"{name}.log", staging / "log")
        os.rename(staging, CACHE / code)
    except OSError:
        shutil.rmtree(staging, ignore_errors=True)
