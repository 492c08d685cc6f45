# ----------------------------------------------------------------------------
# spice.py    ngspice runs at a corner of the lane
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lane.limits.toml"

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"unable to open|no such command|undefined parameter|too (few|many) parameters")


class SpiceError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

def pdk_root():
    """The kit's root from $PDK_ROOT; there is no default install path."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SpiceError("PDK_ROOT is unset: set it to the folder that holds asap7")
    if not (Path(root) / "asap7").is_dir():
        raise SpiceError(f"PDK_ROOT={root} holds no asap7 folder")
    return Path(root)


def __getattr__(name):
    if name == "PDK_ROOT":
        return pdk_root()
    raise AttributeError(name)


def corners():
    """The locked corners, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def header(name="tt", overrides=None):
    """Models, temperature and parameters of a corner, as signoff writes them."""
    corner = corners()[name]
    params = dict(corner.get("params", {})) | dict(overrides or {})
    lines = [f".include {pdk_root()}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"






def write_spiceinit(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                                       f"osdi {pdk_root()}/asap7/models/osdi/bsimcmg.osdi\n")


def run(deck, folder, timeout=3600):
    """Run a deck in its folder. Any error, a non-zero exit or a missing analysis raises SpiceError."""
    folder = Path(folder)
    write_spiceinit(folder)
    deck = Path(deck)
    log = folder / (deck.stem + ".log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice timed out after {timeout} s on {deck}") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    found = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if done.returncode != 0 or found:
        raise SpiceError(f"ngspice failed on {deck} (exit {done.returncode}): {found[:3]}; see {log}")
    if "Doing analysis" not in text and "No. of Data Rows" not in text:
        raise SpiceError(f"ngspice ran no analysis on {deck}; see {log}")
    return text


def read_wrdata(path, names):
    """Columns written by ngspice's wrdata: a time (or frequency) column and one value column for each name."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SpiceError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"unreadable waveform file {path}: {error}") from error
    if data.shape[1] != 2 * len(names):
        raise SpiceError(f"{path} holds {data.shape[1]} columns, not {2 * len(names)}")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Header and cells of a bench
# ----------------------------------------------------------------------------

def cells_file(folder):
    """$SIGNOFF_NETLIST, or the leaf cells of build/xschem gathered into one includable file."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given)
    netlists = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if not netlists:
        raise SpiceError("no cell netlists in build/xschem: run make netlists")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text("\n".join(plain_subcircuit(netlist.read_text()) for netlist in netlists))
    return path


def plain_subcircuit(text):
    """A cell netlist as an includable subcircuit: xschem may comment out its top .subckt and ends with .end."""
    lines = []
    for line in text.splitlines():
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            line = line[2:]
        elif line.startswith("*+") and lines and lines[-1].startswith((".subckt", "+")):
            line = "+" + line[2:]
        if line.strip().lower() != ".end":
            lines.append(line)
    return "\n".join(lines) + "\n"


def header_file(folder, corner):
    """$SIGNOFF_HEADER, or the same models, temperature and parameters written for a locked corner."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(header(corner))
    return path


def supply(corner):
    return float(os.environ.get("SIGNOFF_VDD") or corners()[corner]["vdd"])
