"""Reading what a converter bench wrote: conversions and the array it simulated."""
import os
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


def array_weights(folder):
    """Weights of the array that the run simulated, from its cell netlist."""
    netlist = Path(folder) / "cells.spice"
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing")
    return codes.netlist_weights(netlist, corner())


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
