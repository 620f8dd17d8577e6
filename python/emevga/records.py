"""Records too long for the sign-off, run on the Verilog-A model with the
parameters that the sign-off's model bench fitted at each corner.

    python3 -m emevga.records [--run build/signoff/emevga] [--out doc/records.md]

1. The law from 0.2 to 1.2 V in 10 mV steps, at mid codes and at the codes that
   the trim bench found for the corner's process at 27 C and 1.8 V (held at the
   corner's temperature and supply), against the target -5 dB + 50 dB/V
   (Vctrl - 0.3 V) over 0.3 to 1.1 V.
2. The gain after a control step 0.3 to 1.1 V and back (100 ns edges, 1 MHz
   tone, mid codes), as the func bench records it on the transistors: time to
   settle within 0.5 dB.

It reads, from the sign-off run, spec/model/CORNER/model_params.json and
header.spice (the supply), spec/trim/CORNER/command.log (the codes) and
spec/func/CORNER/post.log (the transistors' settling, for comparison). It
writes build/records/CORNER/ (decks, logs, data) and the record, a Markdown
file that says it was generated. A corner that cannot be run is recorded as
not run, with its reason, and the command exits 1 after writing the record;
a law or settling that misses its limit is recorded as missed and exits 1 too."""

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure
from .bench import SETTLE_DOWN, SETTLE_END, SETTLE_TONE_HZ, SETTLE_UP
from .measure import MeasureError
from .model import card

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
STEP_V = 0.01
LAW_FROM, LAW_TO = 0.2, 1.2
TARGET_FROM, TARGET_TO = 0.3, 1.1
# the limits that apply to the trimmed law: at tt the corner is the trim's own
# conditions (law_after_trim); elsewhere the codes are held away from 27 C and
# 1.8 V (law_over_pvt)
LAW_LIMIT_DB = {"tt": 1.0}
LAW_LIMIT_HELD_DB = 2.5
SETTLE_AIM_US = 5.0
OSDI = Path("build/model/emevga.osdi")

DECK = """* emevga records on the model: {corner}
.param vdd={vdd}
.include {root}/bench/macro.inc
.include {card}
nxdut inp inn outp outn vctrl iptat vref d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0 vdd_dut 0 emevga_fit
vdd vdd 0 {{vdd}}
vctl vctrl_src 0 dc 0.7 pwl(0 0.3 {up:g} 0.3 {up_end:g} 1.1 {down:g} 1.1 {down_end:g} 0.3 {end:g} 0.3)
vinp inp_src 0 dc 0.9 ac 0.5 sin(0.9 0.25m {tone:g})
binn inn_src 0 v = 1.8 - v(inp_src)
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
set num_threads=1
* THE LAW at mid codes, then at the trim codes
{law_mid}
alterparam ci={ci}
alterparam cs={cs}
reset
{law_trim}
* THE STEP at mid codes
alterparam ci=16
alterparam cs=8
reset
tran 5n {end:g}
linearize v(inp) v(inn) v(outp) v(outn)
wrdata step.dat v(inp) v(inn) v(outp) v(outn)
.endc
.end
"""


LAW_LOOP = """let n = 0
while n < {count}
  let v = {start} + n * {step}
  alter @vctl[dc] = $&v
  ac lin 1 10k 10k
  let g = real(db(v(outp) - v(outn)) - db(v(inp) - v(inn)))
  echo "law {codes} $&v $&g"
  destroy all
  let n = n + 1
end"""


class RecordError(RuntimeError):
    pass


def figure(path, name):
    """The last 'name = number' line of a log; a value that is not a finite number fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        raise RecordError(f"{path}: no '{name} = ...' line")
    try:
        value = float(found[-1])
    except ValueError as error:
        raise RecordError(f"{path}: {name} = {found[-1]} is not a number") from error
    if not math.isfinite(value):
        raise RecordError(f"{path}: {name} = {found[-1]} is not finite")
    return value


def supply(header):
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {header}: {error}") from error
    found = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.]+)", text, re.M)
    if not found:
        raise RecordError(f"{header}: no .param vdd")
    return float(found[-1])


def law_error(points):
    """Largest |gain - target| over 0.3 to 1.1 V, and where."""
    inside = [(v, g) for v, g in points if TARGET_FROM - 1e-9 <= v <= TARGET_TO + 1e-9]
    if len(inside) < round((TARGET_TO - TARGET_FROM) / STEP_V) + 1:
        raise RecordError(f"the law has {len(inside)} points over 0.3 to 1.1 V")
    worst = max(inside, key=lambda p: abs(p[1] - (-5.0 + 50.0 * (p[0] - 0.3))))
    return abs(worst[1] - (-5.0 + 50.0 * (worst[0] - 0.3))), worst[0]


def run_corner(run, corner, work, root):
    params_path = run / "spec" / "model" / corner / "model_params.json"
    if not params_path.is_file():
        raise RecordError(f"no {params_path}: run the sign-off first")
    params = json.loads(params_path.read_text())
    vdd = supply(run / "spec" / "model" / corner / "header.spice")
    trim_log = run / "spec" / "trim" / corner / "command.log"
    ci, cs = int(figure(trim_log, "code_int")), int(figure(trim_log, "code_slope"))
    folder = (work / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_card.spice").write_text(card(params))
    count = int(round((LAW_TO - LAW_FROM) / STEP_V)) + 1
    loops = {codes: LAW_LOOP.format(count=count, start=LAW_FROM, step=STEP_V, codes=codes) for codes in ("mid", "trim")}
    deck = DECK.format(corner=corner, vdd=vdd, root=root, card=folder / "model_card.spice", osdi=root / OSDI,
                       ci=ci, cs=cs, law_mid=loops["mid"], law_trim=loops["trim"], tone=SETTLE_TONE_HZ,
                       up=SETTLE_UP, up_end=SETTLE_UP + 100e-9, down=SETTLE_DOWN, down_end=SETTLE_DOWN + 100e-9,
                       end=SETTLE_END)
    (folder / "records.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "records.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / "records.log").write_text(log)
    if done.returncode != 0 or re.search(r"^(Error|.*aborted)", log, re.M | re.I):
        raise RecordError(f"ngspice failed at {corner}: see {folder / 'records.log'}")
    laws = {"mid": [], "trim": []}
    for codes, v, g in re.findall(r"^law (mid|trim) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$", log, re.M):
        laws[codes].append((round(float(v), 4), float(g)))
    for codes, points in laws.items():
        if len(points) != count or not all(math.isfinite(g) for _, g in points):
            raise RecordError(f"{corner}: {len(points)} law points at {codes} codes, expected {count}")
    with (folder / "law.csv").open("w") as handle:
        handle.write("vctrl,gain_mid_db,gain_trim_db\n")
        for (v, g_mid), (_, g_trim) in zip(laws["mid"], laws["trim"]):
            handle.write(f"{v:.3f},{g_mid:.4f},{g_trim:.4f}\n")
    data = measure.read_wrdata(folder / "step.dat", ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)"])
    vin = data["v(inp)"] - data["v(inn)"]
    vout = data["v(outp)"] - data["v(outn)"]
    up, _ = measure.gain_settle(data["time"], vin, vout, SETTLE_TONE_HZ, SETTLE_UP, SETTLE_DOWN)
    down, _ = measure.gain_settle(data["time"], vin, vout, SETTLE_TONE_HZ, SETTLE_DOWN, SETTLE_END)
    mid = dict(laws["mid"])
    result = {
        "ci": ci, "cs": cs, "vdd": vdd, "tau_ctrl_us": 1e6 * params["tau_ctrl"],
        "law_err_db": law_error(laws["trim"]),
        "law_err_mid_db": law_error(laws["mid"]),
        "range_db": mid[1.1] - mid[0.3],
        "trim_range_db": dict(laws["trim"])[1.1] - dict(laws["trim"])[0.3],
        "settle_up_us": 1e6 * up, "settle_down_us": 1e6 * down,
    }
    post = run / "spec" / "func" / corner / "post.log"
    try:
        result["transistor_up_us"] = figure(post, "settle_up_us")
        result["transistor_down_us"] = figure(post, "settle_down_us")
    except RecordError as error:
        result["transistor_note"] = str(error)
    return result


def write_record(out, run, results):
    limit = lambda corner: LAW_LIMIT_DB.get(corner, LAW_LIMIT_HELD_DB)
    lines = [
        "# Records on the model",
        "",
        "Generated by `make records` (python/emevga/records.py); do not edit. The Verilog-A model",
        "(model/emevga.va) runs with the parameters that the model bench of the sign-off run in",
        f"`{run}` fitted to the transistor macro (its drawn blocks extracted) at each corner. Figures",
        "here come from the model, not from the transistors.",
        "",
        "## Law, 0.2 to 1.2 V in 10 mV steps",
        "",
        "Error against -5 dB + 50 dB/V (Vctrl - 0.3 V) over 0.3 to 1.1 V. The trim codes are those the trim",
        "bench found at 27 C and 1.8 V for the corner's process, held at the corner's temperature and supply;",
        "the limit is law_after_trim (1 dB) at tt and law_over_pvt (2.5 dB) at the other corners.",
        "",
        "| corner | codes ci / cs | untrimmed error (dB) at V | untrimmed range (dB) | trimmed error (dB) at V | limit (dB) | trimmed range (dB) | result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    failures = []
    for corner, result in results.items():
        if isinstance(result, str):
            lines.append(f"| {corner} | | | | | {limit(corner)} | | not run: {result} |")
            failures.append(corner)
            continue
        err, at = result["law_err_db"]
        err_mid, at_mid = result["law_err_mid_db"]
        met = err <= limit(corner) and result["trim_range_db"] >= 40.0
        if not met:
            failures.append(corner)
        lines.append(f"| {corner} | {result['ci']} / {result['cs']} | {err_mid:.2f} at {at_mid:.2f} | "
                     f"{result['range_db']:.2f} | {err:.2f} at {at:.2f} | {limit(corner)} | "
                     f"{result['trim_range_db']:.2f} | {'met' if met else 'missed'} |")
    lines += [
        "",
        "## Gain settling after a control step, mid codes",
        "",
        "Vctrl 0.3 to 1.1 V at 20 us and back at 40 us (100 ns edges, through the bench's 1 kOhm), 1 MHz tone:",
        "time until the gain stays within 0.5 dB of its final value. The model's control path is one lag,",
        "tau_ctrl = 1 / (2 pi f), f the -3 dB frequency from vctrl to Vc - Vr on the transistors at 0.7 V.",
        "The transistors' figures are those of the func bench in the same sign-off run.",
        "",
        f"| corner | tau_ctrl (us) | model up / down (us) | transistors up / down (us) | aim (us) |",
        "|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        if isinstance(result, str):
            lines.append(f"| {corner} | | not run | | {SETTLE_AIM_US:g} |")
            continue
        transistors = (f"{result['transistor_up_us']:.2f} / {result['transistor_down_us']:.2f}"
                       if "transistor_up_us" in result else f"not read: {result['transistor_note']}")
        lines.append(f"| {corner} | {result['tau_ctrl_us']:.3f} | {result['settle_up_us']:.2f} / "
                     f"{result['settle_down_us']:.2f} | {transistors} | {SETTLE_AIM_US:g} |")
    lines += ["", "Corners missed or not run: " + (", ".join(failures) if failures else "none") + "."]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="emevga records on the model")
    parser.add_argument("--run", default="build/signoff/emevga", help="the sign-off run to read")
    parser.add_argument("--out", default="doc/records.md", help="the record to write")
    parser.add_argument("--work", default="build/records", help="folder for decks and data")
    args = parser.parse_args(argv)
    root = Path.cwd()
    if not (root / OSDI).is_file():
        print(f"records: {OSDI} is missing: make model", file=sys.stderr)
        return 1
    results = {}
    for corner in CORNERS:
        try:
            results[corner] = run_corner(Path(args.run), corner, Path(args.work), root)
        except (RecordError, MeasureError, subprocess.TimeoutExpired) as error:
            results[corner] = str(error)
            print(f"records: {corner}: {error}", file=sys.stderr)
    failures = write_record(Path(args.out), args.run, results)
    print(Path(args.out).read_text())
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
