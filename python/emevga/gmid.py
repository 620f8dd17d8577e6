"""gm/ID tables of the SKY130 devices that emevga is sized with.

`python3 -m emevga.gmid` runs one ngspice DC sweep a device type at tt and
27 C (Vds at mid-rail, source and bulk at the rail) and writes
build/gmid/DEVICE.csv. `--plot FILE` also draws the curves; doc/gmid.png is
made that way and is a generated file.
"""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
}
LENGTHS = [0.35, 0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH = 5.0
VDS = 0.9
VSTEP = 0.005
TEMP = 27
COLUMNS = ["l", "vgs", "id", "gm", "gds", "cgg"]


class TableError(RuntimeError):
    pass


def pdk_lib():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        raise TableError(f"SKY130 model library not found at {lib}")
    return lib


def deck(device, polarity, out):
    model = f"sky130_fd_pr__{device}"
    lines = [f"* gm/ID sweep of {device}", f".lib {pdk_lib()} tt", f".temp {TEMP}"]
    sign = 1 if polarity == "n" else -1
    ad = WIDTH * 0.29
    pd = 2 * (WIDTH + 0.29)
    saves, columns = [], []
    for index, length in enumerate(LENGTHS):
        # PMOS: source and bulk at 1.8 V, gate and drain swept downwards
        if polarity == "n":
            lines.append(f"vd{index} d{index} 0 {VDS}")
            lines.append(f"xm{index} d{index} g 0 0 {model} w={WIDTH} l={length} ad={ad} as={ad} pd={pd} ps={pd}")
        else:
            lines.append(f"vd{index} d{index} 0 {1.8 - VDS}")
            lines.append(f"xm{index} d{index} g s s {model} w={WIDTH} l={length} ad={ad} as={ad} pd={pd} ps={pd}")
        probe = f"@m.xm{index}.m{model}"
        for name in ("id", "gm", "gds", "cgg"):
            saves.append(f"{probe}[{name}]")
            columns.append(f"{probe}[{name}]")
    if polarity == "p":
        lines.append("vs s 0 1.8")
    lines.append("vg g 0 0")
    stop = 1.8 if polarity == "n" else 0.0
    start = 0.0 if polarity == "n" else 1.8
    step = VSTEP if polarity == "n" else -VSTEP
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"dc vg {start} {stop} {step}",
        f"wrdata {out} " + " ".join(columns),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", sign


def sweep(device, outdir):
    polarity = DEVICES[device]
    outdir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        raw = Path(work) / "sweep.txt"
        text, sign = deck(device, polarity, raw)
        (Path(work) / "sweep.sp").write_text(text)
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
        if run.returncode != 0 or not raw.is_file():
            raise TableError(f"ngspice failed on {device}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
        data = np.loadtxt(raw, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 1 + 4 * len(LENGTHS):
        raise TableError(f"unexpected sweep output for {device}: shape {data.shape}")
    vg = data[:, 0]
    vgs = vg if polarity == "n" else 1.8 - vg
    rows = []
    for index, length in enumerate(LENGTHS):
        block = data[:, 1 + 4 * index: 5 + 4 * index]
        for k in range(len(vgs)):
            current, gm, gds, cgg = block[k]
            rows.append([length, vgs[k], abs(current), abs(gm), abs(gds), abs(cgg)])
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise TableError(f"non-finite values in the {device} sweep")
    path = outdir / f"{device}.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS + ["w"])
        for row in table:
            writer.writerow([f"{value:.6g}" for value in row] + [WIDTH])
    return path


def load(device, tabledir="build/gmid"):
    path = Path(tabledir) / f"{device}.csv"
    if not path.is_file():
        raise TableError(f"{path} missing: run `make gmid` first")
    with path.open() as handle:
        reader = csv.reader(handle)
        header = next(reader)
        if header[: len(COLUMNS)] != COLUMNS:
            raise TableError(f"{path}: unexpected header {header}")
        data = np.array([[float(value) for value in row[: len(COLUMNS)]] for row in reader])
    if data.size == 0:
        raise TableError(f"{path} is empty")
    return data


def lookup(device, length, gm_id, tabledir="build/gmid"):
    """Operating point of `device` at channel length `length` (um, one of the
    swept lengths) and the given gm/ID (1/V), on the strong-inversion side of
    the gm/ID peak: ID/W (A/um), gm/gds, fT (Hz) and Vgs (V)."""
    data = load(device, tabledir)
    rows = data[np.isclose(data[:, 0], length)]
    if rows.size == 0:
        raise TableError(f"{device}: length {length} um was not swept ({LENGTHS})")
    vgs, current, gm, gds, cgg = rows[:, 1], rows[:, 2], rows[:, 3], rows[:, 4], rows[:, 5]
    valid = current > 1e-12
    ratio = np.where(valid, gm / np.maximum(current, 1e-30), 0.0)
    peak = int(np.argmax(ratio))
    branch = slice(peak, len(ratio))
    curve = ratio[branch]
    if not (curve.min() <= gm_id <= curve.max()):
        raise TableError(f"{device} L={length}: gm/ID {gm_id} outside {curve.min():.2f}..{curve.max():.2f}")
    order = np.argsort(curve)

    def at(values):
        return float(np.interp(gm_id, curve[order], values[branch][order]))

    return {
        "id_w": at(current) / WIDTH,
        "gm_gds": at(gm / np.maximum(gds, 1e-30)),
        "ft": at(gm / (2 * math.pi * np.maximum(cgg, 1e-30))),
        "vgs": at(vgs),
    }


def plot(tabledir, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, len(DEVICES), figsize=(14, 9), constrained_layout=True)
    for column, device in enumerate(DEVICES):
        data = load(device, tabledir)
        for length in LENGTHS:
            rows = data[np.isclose(data[:, 0], length)]
            current, gm, gds, cgg = rows[:, 2], rows[:, 3], rows[:, 4], rows[:, 5]
            keep = current > 1e-11
            gm_id = gm[keep] / current[keep]
            label = f"L={length:g} um"
            axes[0, column].semilogy(gm_id, current[keep] / WIDTH, label=label)
            axes[1, column].semilogy(gm_id, gm[keep] / gds[keep], label=label)
            axes[2, column].semilogy(gm_id, gm[keep] / (2 * math.pi * cgg[keep]), label=label)
        axes[0, column].set_title(f"{device}, tt, 27 C, |Vds| = {VDS} V")
        axes[0, column].set_ylabel("ID/W (A/um)")
        axes[1, column].set_ylabel("gm/gds")
        axes[2, column].set_ylabel("fT (Hz)")
        axes[2, column].set_xlabel("gm/ID (1/V)")
        for row in range(3):
            axes[row, column].grid(True, which="both", alpha=0.3)
            axes[row, column].set_xlim(0, 30)
    axes[0, 0].legend(fontsize=7)
    figure.suptitle("Generated by python/emevga/gmid.py from ngspice sweeps; do not edit")
    figure.savefig(path, dpi=55)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--plot", help="also write the curves to this PNG")
    args = parser.parse_args(argv)
    outdir = Path(args.out)
    try:
        for device in DEVICES:
            print(sweep(device, outdir))
        if args.plot:
            plot(outdir, args.plot)
            print(args.plot)
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
