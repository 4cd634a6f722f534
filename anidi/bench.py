"""Reading what a converter bench wrote: conversions and the array it simulated."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from anidi import codes


class BenchError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    return Path(folder)


def corner():
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise BenchError("SIGNOFF_CORNER is not set")
    return name


def conversions(path, expected=None):
    """Input (V), raw decisions, dither bits and sampling instant (s) of each conversion."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    for name in ("input", "raw", "dither", "instant"):
        if name not in header:
            raise BenchError(f"{path}: no column {name}")
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path}: unreadable line ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise BenchError(f"{path}: ragged table")
    if expected is not None and table.shape[0] != expected:
        raise BenchError(f"{path}: {table.shape[0]} conversions, {expected} expected")
    inputs = table[:, header.index("input")]
    raw_words = table[:, header.index("raw")]
    dither_words = table[:, header.index("dither")]
    instants = table[:, header.index("instant")]
    if np.any(np.diff(instants) <= 0):
        raise BenchError(f"{path}: sampling instants out of order")
    for words, width in ((raw_words, codes.BITS), (dither_words, codes.DITHER_BITS)):
        if np.any(words != np.round(words)) or np.any(words < 0) or np.any(words >= 2 ** width):
            raise BenchError(f"{path}: a decision word is out of range")
    raw = ((raw_words.astype(int)[:, None] >> np.arange(codes.BITS)) & 1)
    dither = ((dither_words.astype(int)[:, None] >> np.arange(codes.DITHER_BITS)) & 1)
    return inputs, raw, dither, instants


def columns(path, names):
    """Further columns of a conversions table, by name."""
    path = Path(path)
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: unreadable line ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: ragged table or a value that is not a number")
    return [table[:, header.index(name)] for name in names]


def run_block(folder, name, deck, header, netlist):
    """Run a block deck on a corner's header and cells in the run folder, with $ROOT standing for the
    project, and return what ngspice printed."""
    root = Path(__file__).resolve().parent.parent
    body = Path(deck).read_text().split("\n", 1)[1].replace("$ROOT", str(root))

    # keep the settings that the run itself was simulated with
    init = Path(folder) / ".spiceinit"
    settings = init.read_text() if init.is_file() else ""
    if "num_threads=1" not in settings:
        init.write_text(settings + "set num_threads=1\n")
    path = Path(folder) / f"{name}.sp"
    path.write_text(f"{name}, block run\n.include {header}\n.include {netlist}\n{body}")
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    printed = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*error", printed, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{name}: ngspice failed, see {log}")
    return printed


def simulate(folder, name, deck, header, netlist, value):
    """Run a block deck and return the one value that it prints."""
    printed = run_block(folder, name, deck, header, netlist)
    found = re.findall(rf"^{value}\s*=\s*([-+0-9.eE]+)\s*$", printed, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name}: {name}.log holds {len(found)} values of {value}, one expected")
    return float(found[0])


def block_values(folder, name, deck, header, netlist, prefix):
    """Run a block deck and return every value that it prints as 'prefix_name = value', by name."""
    printed = run_block(folder, name, deck, header, netlist)
    values = {}
    for key, value in re.findall(rf"^{prefix}_(\w+)\s*=\s*([-+0-9.eE]+)\s*$", printed, re.MULTILINE):
        if key in values:
            raise BenchError(f"{name}: {name}.log prints {prefix}_{key} twice")
        values[key] = float(value)
    if not values:
        raise BenchError(f"{name}: {name}.log prints no {prefix} values")
    return values


def run_header(folder):
    """The models, corner and parameters of a deck run: the lines of run.sp above its cells."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise BenchError(f"{deck} is missing")
    lines = deck.read_text().splitlines()
    try:
        end = lines.index(".include cells.spice")
    except ValueError:
        raise BenchError(f"{deck}: no '.include cells.spice' line below the models") from None
    header = Path(folder) / "header.spice"
    header.write_text("\n".join(lines[1:end]) + "\n")
    return header


def array_weights(folder):
    """Weights of the array that the run simulated, from its cell netlist."""
    netlist = Path(folder) / "cells.spice"
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing")
    return codes.netlist_weights(netlist, corner())


def side_weights(folder):
    """Top-plate steps of one side of the array that the run simulated, in VREF units."""
    netlist = Path(folder) / "cells.spice"
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing")
    ports, caps = codes.capacitors(netlist.read_text(), corner())
    return codes.bit_weights(ports, caps)


def vref():
    value = os.environ.get("SIGNOFF_VREF")
    if not value:
        raise BenchError("SIGNOFF_VREF is not set")
    return float(value)


def figure(name, value):
    if not np.isfinite(value):
        raise BenchError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def run(main, name):
    """Run a bench's post-processing: figures on stdout, and a non-zero exit on any failure."""
    try:
        sys.exit(main())
    except (BenchError, ValueError) as problem:
        print(f"{name}: {problem}", file=sys.stderr)
        sys.exit(1)
