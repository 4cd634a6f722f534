"""gm/ID, on-resistance and inverter delay tables of the kit's 1.8 V devices, from ngspice sweeps.

python3 -m anidi.tables [--corner NAME ...] writes build/tables/*.csv.
"""
import argparse
import csv
import subprocess
import sys
from pathlib import Path

import numpy as np

from anidi.kit import ROOT, corner_header, corners

DEVICES = {
    "nfet_01v8": "n",
    "pfet_01v8": "p",
    "nfet_01v8_lvt": "n",
    "pfet_01v8_lvt": "p",
}
# the kit bins pfet_01v8_lvt from 0.35 um only
MIN_LENGTH = {"pfet_01v8_lvt": 0.35}
LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5, 1.0]
WIDTH = 2.0
LOADS_FF = [5, 10, 20, 50, 100, 200]
OUT = ROOT / "build" / "tables"


def junction(width):
    # single finger, 0.29 um diffusion each side
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"


def run_deck(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600
    )
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("error(s)", ""):
        raise RuntimeError(f"ngspice failed on {deck}, see {log}")
    return folder


def read_columns(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 * count:
        raise RuntimeError(f"{path}: expected {count} column pairs")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def mos_sweep(corner, device, length, folder):
    polarity = DEVICES[device]
    vdd = corners()[corner]["vdd"]
    sign = 1 if polarity == "n" else -1
    inst = "m.xdut.msky130_fd_pr__" + device
    params = ["id", "gm", "gds", "cgg", "vth", "vdsat"]
    probes = " ".join(f"@{inst}[{p}]" for p in params)
    text = f"""mos sweep {device} l={length}
{corner_header(corner)}
xdut d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} {junction(WIDTH)}
vd d 0 {sign * vdd / 2}
vg g 0 0
.save {probes}
.control
set wr_singlescale
set wr_vecnames
dc vg 0 {sign * vdd} {sign * 0.01}
wrdata sweep.txt {probes}
.endc
.end
"""
    tag = f"{device}_{length}"
    run_deck(text, folder / tag, "sweep")
    data = np.genfromtxt(folder / tag / "sweep.txt", names=True)
    names = data.dtype.names
    vgs = np.abs(data[names[0]])
    values = [np.abs(data[name]) for name in names[1:]]
    ident, gm, gds, cgg, vth, vdsat = values
    keep = ident > 1e-12
    rows = []
    for index in np.nonzero(keep)[0]:
        rows.append({
            "device": device,
            "l_um": length,
            "vgs": round(float(vgs[index]), 3),
            "id_per_um_ua": ident[index] / WIDTH * 1e6,
            "gm_id": gm[index] / ident[index],
            "gm_gds": gm[index] / max(gds[index], 1e-15),
            "ft_ghz": gm[index] / (2 * np.pi * max(cgg[index], 1e-18)) * 1e-9,
            "cgg_per_um_ff": cgg[index] / WIDTH * 1e15,
            "vth": vth[index],
            "vdsat": vdsat[index],
        })
    return rows


def ron_sweep(corner, device, folder):
    # channel resistance for switches and drivers, 10 mV across, source swept
    polarity = DEVICES[device]
    vdd = corners()[corner]["vdd"]
    gate = vdd if polarity == "n" else 0
    text = f"""switch sweep {device}
{corner_header(corner)}
xdut d g s {'0' if polarity == 'n' else 'vb'} sky130_fd_pr__{device} w={WIDTH} l=0.15 {junction(WIDTH)}
vb vb 0 {vdd}
vg g 0 {gate}
vs s 0 0
vds d s 0.01
.control
set wr_singlescale
set wr_vecnames
dc vs 0 {vdd} 0.05
wrdata ron.txt i(vds)
.endc
.end
"""
    run_deck(text, folder / f"ron_{device}", "ron")
    data = np.genfromtxt(folder / f"ron_{device}" / "ron.txt", names=True)
    names = data.dtype.names
    rows = []
    for vs, current in zip(data[names[0]], data[names[1]]):
        if abs(current) > 1e-12:
            rows.append({"device": device, "vs": round(float(vs), 3), "ron_ohm_um": 0.01 / abs(current) * WIDTH})
    return rows


def inverter_delay(corner, folder):
    # a 1 um / 2 um inverter, 0.15 um long, input edge 50 ps
    vdd = corners()[corner]["vdd"]
    lines = [f"inverter delay", corner_header(corner)]
    for index, load in enumerate(LOADS_FF):
        lines.append(
            f"xp{index} y{index} a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 {junction(2)}\n"
            f"xn{index} y{index} a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 {junction(1)}\n"
            f"c{index} y{index} 0 {load}f"
        )
    lines.append(f"vdd vdd 0 {vdd}\nva a 0 pulse(0 {vdd} 1n 50p 50p 4n 10n)\n.tran 2p 10n")
    lines.append(".control\nrun")
    for index in range(len(LOADS_FF)):
        half = vdd / 2
        lines.append(f"meas tran fall{index} trig v(a) val={half} rise=1 targ v(y{index}) val={half} fall=1")
        lines.append(f"meas tran rise{index} trig v(a) val={half} fall=1 targ v(y{index}) val={half} rise=1")
    names = " ".join(f"fall{i} rise{i}" for i in range(len(LOADS_FF)))
    lines.append(f"print {names} > delay.txt\n.endc\n.end\n")
    run_deck("\n".join(lines), folder / "inverter", "delay")
    values = {}
    for line in (folder / "inverter" / "delay.txt").read_text().splitlines():
        if "=" in line:
            key, value = line.split("=")
            values[key.strip()] = float(value)
    rows = []
    for index, load in enumerate(LOADS_FF):
        rows.append({
            "load_ff": load,
            "fall_ps": values[f"fall{index}"] * 1e12,
            "rise_ps": values[f"rise{index}"] * 1e12,
        })
    return rows


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value) for key, value in row.items()})


def build(names):
    for corner in names:
        folder = OUT / "work" / corner
        mos = []
        for device in DEVICES:
            for length in LENGTHS:
                if length < MIN_LENGTH.get(device, 0):
                    continue
                mos += mos_sweep(corner, device, length, folder)
        write_csv(OUT / f"mos_{corner}.csv", mos)
        ron = []
        for device in ("nfet_01v8", "pfet_01v8"):
            ron += ron_sweep(corner, device, folder)
        write_csv(OUT / f"ron_{corner}.csv", ron)
        write_csv(OUT / f"inverter_{corner}.csv", inverter_delay(corner, folder))
        print(f"tables for {corner} in {OUT}")


def load(kind, corner):
    path = OUT / f"{kind}_{corner}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run make tables")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def at_gm_id(device, length, gm_id, corner="tt"):
    """Current density, fT and intrinsic gain of a device at a given gm/ID, by interpolation."""
    rows = [r for r in load("mos", corner) if r["device"] == device and float(r["l_um"]) == length]
    if not rows:
        raise KeyError(f"no table for {device} l={length} at {corner}")
    # above its peak gm/ID falls as Vgs rises, so interpolate over that branch reversed
    ratio = np.array([float(r["gm_id"]) for r in rows])
    start = int(np.argmax(ratio))
    ratio = ratio[start:][::-1]
    result = {}
    for key in ("vgs", "id_per_um_ua", "ft_ghz", "gm_gds", "cgg_per_um_ff", "vdsat"):
        column = np.array([float(r[key]) for r in rows])[start:][::-1]
        result[key] = float(np.interp(gm_id, ratio, column))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", action="append", help="corner names (default: all)")
    args = parser.parse_args(argv)
    names = args.corner or list(corners())
    build(names)
    return 0


if __name__ == "__main__":
    sys.exit(main())
