"""The model bench: the Verilog-A model fitted to the transistor macro at one
corner, then run through the same bench and compared with it.

    python3 -m emevga.model                      under the sign-off (a command bench)
    python3 -m emevga.model --model-run DIR      the model's half, in a process of its own

Under the sign-off ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR) it
1. runs the transistor macro in one ngspice session: gain at 10 kHz at the
   fit points (0.2, 0.4 ... 1.2, 1.3, 1.4 V at mid codes, and 0.4 and 1.0 V at
   four other code pairs) and at the judged points (0.3, 0.5, 0.7, 0.9 and 1.1 V at mid
   codes and at the two code pairs near the ends of the trim's reach), the
   response at the five control points, the operating point at both control
   ends, the static transfer at 1.1 V (output 1 dB compression) and at 0.3 V,
   near -5 dB (input 1 dB compression), and the control path's response from
   vctrl to Vc - Vr;
2. fits the model's parameters (python/emevga/modelfit.py) to the fit points
   alone;
3. runs the compiled model (build/model/emevga.osdi) through the same bench in
   a second process (one ngspice session a process);
4. prints gain_err_db, the largest |model - transistors| over the judged
   points, none of which was fitted, and the input 1 dB compression at 0.3 V
   of both (ip1db_lo_mvpp, model_ip1db_lo_mvpp), beside the fitted parameters
   and both sides' other figures.

It writes in $SIGNOFF_DIR: gain tables (macro_gain.csv, model_gain.csv),
responses at the five points (macro_response.csv, model_response.csv), the
transfer curves (macro_transfer.csv, model_transfer.csv), the parameters
(model_params.json) and the model card (model_card.spice). Nothing is read
back from an earlier run. Exit status 1 when a simulation, measurement or fit
fails."""

import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, modelfit
from .measure import MeasureError
from .modelfit import AGREE_POINTS, CI_MID, CS_MID, FitError
from .ngspice import Session, SpiceError, reload_warm

GAIN_HZ = 10e3
SWEEP = "ac dec 20 1k 200Meg"
CONTROL_SWEEP = "ac dec 20 1k 100Meg"
PIVOT = 0.7
# static transfers: (vctrl, half of the differential input span in volts), each a slow ramp
TRANSFER_HIGH = (1.1, 0.04)
TRANSFER_LOW = (0.3, 0.8)
RAMP_SETTLE_S = 1e-6
RAMP_S = 40e-6
OSDI = Path("build/model/emevga.osdi")

BENCH = """
vdd vdd 0 {{vdd}}
vctl vctrl_src 0 dc 0.7 ac 0
vinp inp_src 0 dc 0.9 ac 0.5 pwl(0 0.9 1 0.9)
* the other leg mirrors the first about the 0.9 V common mode, in DC and in AC
binn inn_src 0 v = 1.8 - v(inp_src)
"""

MACRO_DECK = """* emevga model bench: the transistor macro
.include {header}
.include {netlist}
.include {root}/ip/emevga.spice
.include {root}/bench/macro.inc
.include {nodeset}
* operating points start from the nodesets, converged tightly so that the start does not show in the gains;
* the transfers' transients run at the default tolerance
.options reltol=1e-5
xdut inp inn outp outn vctrl iptat vref d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0 vdd_dut 0 emevga
""" + BENCH + ".end\n"

MODEL_DECK = """* emevga model bench: the Verilog-A model
.param vdd={vdd}
.include {root}/bench/macro.inc
.include {card}
nxdut inp inn outp outn vctrl iptat vref d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0 vdd_dut 0 emevga_fit
""" + BENCH + ".end\n"


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run the model bench through the sign-off")
    return value


class Bench:
    """The measurements, on whichever circuit the session has loaded."""

    def __init__(self, session):
        self.session = session
        self.codes = (CI_MID, CS_MID)

    def set_codes(self, ci, cs):
        if (ci, cs) == self.codes:
            return
        self.session.command(f"alterparam ci={ci}")
        self.session.command(f"alterparam cs={cs}")
        self.session.command("reset")
        self.codes = (ci, cs)

    def control(self, vctrl):
        self.session.command(f"alter @vctl[dc] = {vctrl}")

    def response(self, vctrl, sweep):
        self.control(vctrl)
        self.session.analysis(sweep)
        out = self.session.vector("v(outp)") - self.session.vector("v(outn)")
        inp = self.session.vector("v(inp)") - self.session.vector("v(inn)")
        frequency = np.real(self.session.vector("frequency"))
        self.session.command("destroy all")
        return frequency, out / inp

    def gain_db(self, vctrl):
        _, transfer = self.response(vctrl, f"ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}")
        return float(20 * np.log10(np.abs(transfer[0])))

    def operating_point(self, vctrl):
        self.control(vctrl)
        self.session.analysis("op")
        vocm = (self.session.scalar("v(outp)") + self.session.scalar("v(outn)")) / 2
        idd = self.session.scalar("i(vsense)")
        self.session.command("destroy all")
        return vocm, idd

    def transfer(self, vctrl, half_span):
        """Quasi-static differential transfer: the input leg ramped about 0.9 V in
        a transient (a DC sweep of this circuit needs gmin stepping at every
        point and takes 1.4 s a point). The ramp takes RAMP_S; the output lags
        it by about 1 / (2 pi bw), 2 mV/us x 40 ns = 0.08 mV of input at 1.1 V."""
        self.control(vctrl)
        leg = half_span / 2
        start, stop = RAMP_SETTLE_S, RAMP_SETTLE_S + RAMP_S
        self.session.command(f"alter @vinp[pwl] = [ 0 0.9 {start:g} {0.9 - leg:.6g} {stop:g} {0.9 + leg:.6g} ]")
        self.session.command("option reltol=1e-3")
        try:
            self.session.analysis(f"tran {RAMP_S / 2000:g} {stop:g}")
            time = self.session.vector("time")
            keep = time >= start
            vin = (self.session.vector("v(inp)") - self.session.vector("v(inn)"))[keep]
            vout = (self.session.vector("v(outp)") - self.session.vector("v(outn)"))[keep]
            self.session.command("destroy all")
        finally:
            self.session.command("alter @vinp[pwl] = [ 0 0.9 1 0.9 ]")
            self.session.command("option reltol=1e-5")
        return vin, vout

    def control_bandwidth(self, vctrl):
        """-3 dB frequency of the control path, vctrl to Vc - Vr (transistors only)."""
        self.control(vctrl)
        self.session.command("alter @vctl[acmag] = 1")
        self.session.command("alter @vinp[acmag] = 0")
        try:
            self.session.analysis(CONTROL_SWEEP)
            steer = self.session.vector("v(xdut.xmacro.vc)") - self.session.vector("v(xdut.xmacro.vr)")
            frequency = np.real(self.session.vector("frequency"))
            self.session.command("destroy all")
        finally:
            self.session.command("alter @vctl[acmag] = 0")
            self.session.command("alter @vinp[acmag] = 0.5")
        return measure.bandwidth(frequency, np.abs(steer))

    def gains(self, points):
        """Gain at each (ci, cs, vctrl), one code pair at a time (a code change
        is a reset), mid codes first; rows of (ci, cs, vctrl, gain_db) sorted
        by code pair and control voltage."""
        codes = [(CI_MID, CS_MID)] + sorted({(ci, cs) for ci, cs, _ in points} - {(CI_MID, CS_MID)})
        rows = []
        for ci, cs in codes:
            wanted = sorted(v for c_i, c_s, v in points if (c_i, c_s) == (ci, cs))
            if not wanted:
                continue
            self.set_codes(ci, cs)
            rows += [(ci, cs, v, self.gain_db(v)) for v in wanted]
        self.set_codes(CI_MID, CS_MID)
        return rows

    def run(self, folder, prefix, log, transistors=False):
        """Every measurement of the bench; writes PREFIX_*.csv in folder and
        returns the figures as a dict. The control path's bandwidth (an inner
        node) belongs to the transistors alone."""
        rows = self.gains(modelfit.bench_points())
        log(f"{prefix}: mid-code law " + " ".join(f"{v:g}:{g:.2f}" for ci, cs, v, g in rows
                                                   if (ci, cs) == (CI_MID, CS_MID)))
        log(f"{prefix}: other codes " + " ".join(f"({ci},{cs},{v:g}):{g:.2f}" for ci, cs, v, g in rows
                                                   if (ci, cs) != (CI_MID, CS_MID)))
        modelfit.write_table(folder / f"{prefix}_gain.csv", rows)

        responses = {}
        for point in AGREE_POINTS:
            responses[point] = self.response(point, SWEEP)
        with (folder / f"{prefix}_response.csv").open("w") as handle:
            handle.write("vctrl,frequency_hz,gain_db,phase_deg\n")
            for point, (frequency, transfer) in responses.items():
                for f, h in zip(frequency, transfer):
                    handle.write(f"{point:g},{f:.6g},{20 * math.log10(abs(h)):.6f},{math.degrees(np.angle(h)):.4f}\n")
        frequency, transfer = responses[1.1]
        magnitude = np.abs(transfer)
        bw = measure.bandwidth(frequency, magnitude)
        phase = np.unwrap(np.angle(transfer / transfer[0]))
        phase_bw = math.degrees(float(np.interp(math.log(bw), np.log(frequency), phase)))

        vocm_lo, idd_lo = self.operating_point(0.3)
        vocm_hi, idd_hi = self.operating_point(1.1)

        curves = {}
        for vctrl, half_span in (TRANSFER_HIGH, TRANSFER_LOW):
            vin, vout = self.transfer(vctrl, half_span)
            curves[vctrl] = (vin, vout)
        with (folder / f"{prefix}_transfer.csv").open("w") as handle:
            handle.write("vctrl,vin_v,vout_v\n")
            for vctrl, (vin, vout) in curves.items():
                for x, y in zip(vin, vout):
                    handle.write(f"{vctrl:g},{x:.6g},{y:.6g}\n")
        in_hi, out_hi, _ = modelfit.compression(*centred(*curves[TRANSFER_HIGH[0]]))
        in_lo, _, gain_lo = modelfit.compression(*centred(*curves[TRANSFER_LOW[0]]))

        figures = {
            "rows": rows,
            "bw_hz": bw,
            "phase_bw_deg": phase_bw,
            "vocm_v": vocm_hi,
            "vocm_lo_v": vocm_lo,
            "idd_lo_a": idd_lo,
            "idd_hi_a": idd_hi,
            "op1db_peak_v": out_hi,
            "ip1db_hi_peak_v": in_hi,
            "ip1db_lo_peak_v": in_lo,
            "gain_lo_db": 20 * math.log10(abs(gain_lo)),
        }
        if transistors:
            figures["control_bw_hz"] = self.control_bandwidth(PIVOT)
        return figures


def centred(vin, vout):
    """A transfer curve with its input rising (each input value once) and the
    output taken about its value at zero input (the offset of the output is
    not compression)."""
    x, first = np.unique(np.asarray(vin), return_index=True)
    y = np.asarray(vout)[first]
    return x, y - float(np.interp(0.0, x, y))


def open_session(log_file, commands=()):
    session = Session(echo=lambda line: log_file.write(line + "\n"))
    for setting in ("set ngbehavior=hsa", "set num_threads=1", "set ng_nomodcheck", *commands):
        session.command(setting)
    return session


def card(params):
    """The fitted parameters as a .model card for the compiled model."""
    lines = [".model emevga_fit emevga"]
    lines += [f"+ {name}={value:.9g}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def run_model_half(folder):
    """Second process: the compiled model through the same bench."""
    folder = Path(folder)
    params = json.loads((folder / "model_params.json").read_text())
    vdd = float(environment("SIGNOFF_VDD"))
    root = Path.cwd()
    osdi = root / OSDI
    if not osdi.is_file():
        raise BenchError(f"{OSDI} is missing: build the model (make model)")
    (folder / "model_card.spice").write_text(card(params))
    deck = folder / "model.sp"
    deck.write_text(MODEL_DECK.format(vdd=vdd, root=root, card=folder / "model_card.spice"))
    with (folder / "model.log").open("w") as log_file:
        def log(line):
            log_file.write(line + "\n")

        session = open_session(log_file, (f"osdi {osdi}",))
        session.load(str(deck))
        figures = Bench(session).run(folder, "model", log)
    figures.pop("rows")
    (folder / "model_figures.json").write_text(json.dumps(figures, indent=1))


def fmt(value):
    return f"{value:.6g}"


def run(folder):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    root = Path.cwd()
    deck, nodeset = folder / "macro.sp", folder / "nodeset.spice"
    nodeset.write_text("* no nodesets: the first operating point starts cold\n")
    deck.write_text(MACRO_DECK.format(header=header, netlist=netlist, root=root, nodeset=nodeset))
    with (folder / "macro.log").open("w") as log_file:
        def log(line):
            print(line)
            log_file.write(line + "\n")

        session = open_session(log_file)
        session.load(str(deck))
        session.analysis("op")
        moved, name = reload_warm(session, deck, nodeset, session.node_voltages(),
                                  "the macro's operating point at mid codes and 0.7 V (model bench, warm start)")
        if moved > 1e-4:
            raise BenchError(f"the deck loaded again is not the same circuit: {name} moved {moved:.3g} V")
        macro = Bench(session).run(folder, "macro", log, transistors=True)

    law, fit_err = modelfit.fit_law(macro["rows"])
    # a parameter on a bound is judged by the row model_fit_inside, so that the other figures still print
    stuck = modelfit.bounds_hit(law)
    if stuck:
        print(f"model: the law fit ended on a bound: {', '.join(stuck)}", file=sys.stderr)
    f1, f2 = modelfit.poles(macro["bw_hz"], macro["phase_bw_deg"])
    params = modelfit.parameters(
        law, f1=f1, f2=f2, vsat=modelfit.vsat_from_p1db(macro["op1db_peak_v"]),
        vin_sat=modelfit.vin_sat_from_p1db(macro["ip1db_lo_peak_v"]), vocm=macro["vocm_v"],
        idd=(macro["idd_lo_a"] + macro["idd_hi_a"]) / 2, tau_ctrl=1 / (2 * math.pi * macro["control_bw_hz"]))
    (folder / "model_params.json").write_text(json.dumps(params, indent=1))

    command = [sys.executable, "-m", "emevga.model", "--model-run", str(folder)]
    done = subprocess.run(command, capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the model's run failed ({done.returncode}): see {folder / 'model.log'}")
    model = json.loads((folder / "model_figures.json").read_text())
    model_rows = modelfit.read_table(folder / "model_gain.csv")

    # judged: the five control points at each judged code pair, none of them fitted
    def measured(points):
        return {point: modelfit.lookup(macro["rows"], *point) for point in points}

    simulated = {(ci, cs, v): g for ci, cs, v, g in model_rows}
    judged = modelfit.judged_points()
    gain_err, worst = modelfit.worst_error(measured(judged), simulated)
    mid_err, _ = modelfit.worst_error(measured(p for p in judged if p[:2] == (CI_MID, CS_MID)), simulated)
    codes_err, _ = modelfit.worst_error(measured(p for p in judged if p[:2] != (CI_MID, CS_MID)), simulated)
    coded_err, _ = modelfit.worst_error(measured(modelfit.CODED_POINTS), simulated)
    table_err, _ = modelfit.worst_error(measured(modelfit.bench_points()), simulated)

    # the model's own untrimmed law, as the tester would first read it
    model_lo, model_hi = simulated[(CI_MID, CS_MID, 0.3)], simulated[(CI_MID, CS_MID, 1.1)]
    figures = {
        "gain_err_db": gain_err,
        "gain_err_at_ci": worst[0],
        "gain_err_at_cs": worst[1],
        "gain_err_at_v": worst[2],
        "gain_err_mid_db": mid_err,
        "gain_err_codes_db": codes_err,
        "coded_err_db": coded_err,
        "table_err_db": table_err,
        "fit_err_db": fit_err,
        "law_slope_db_v": (model_hi - model_lo) / 0.8,
        "law_icpt_err_db": model_lo - (-5.0),
        "gain_pivot_db": law.gain_pivot_db,
        "vpivot_v": law.vpivot,
        "slope_db_v": law.slope_db_v,
        "bow_db_v2": law.bow_db_v2,
        "cubic_db_v3": law.cubic_db_v3,
        "ceiling_db": law.ceiling_db,
        "knee_per_db": law.knee_per_db,
        "intercept_step_db": law.intercept_step_db,
        "slope_step_pct": 100 * law.slope_step,
        "slope_icpt_step_pct": 100 * law.slope_icpt_step,
        "law_bounds_hit": float(len(stuck)),
        "f1_mhz": f1 / 1e6,
        "f2_mhz": f2 / 1e6,
        "vsat_mv": 1e3 * params["vsat"],
        "vin_sat_mv": 1e3 * params["vin_sat"],
        "tau_ctrl_us": 1e6 * params["tau_ctrl"],
        "vocm_v": macro["vocm_v"],
        "idd_lo_ua": 1e6 * macro["idd_lo_a"],
        "idd_hi_ua": 1e6 * macro["idd_hi_a"],
        "bw_mhz": macro["bw_hz"] / 1e6,
        "model_bw_mhz": model["bw_hz"] / 1e6,
        "op1db_mvpp": 2e3 * macro["op1db_peak_v"],
        "model_op1db_mvpp": 2e3 * model["op1db_peak_v"],
        # input 1 dB compression at 0.3 V (gain near -5 dB), static transfer, both sides
        "ip1db_lo_mvpp": 2e3 * macro["ip1db_lo_peak_v"],
        "model_ip1db_lo_mvpp": 2e3 * model["ip1db_lo_peak_v"],
        "ip1db_lo_gain_db": macro["gain_lo_db"],
        "model_ip1db_lo_gain_db": model["gain_lo_db"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {fmt(value)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="emevga model bench: fit the Verilog-A model, compare it")
    parser.add_argument("--model-run", metavar="DIR", help="run the compiled model through the bench (second process)")
    args = parser.parse_args(argv)
    try:
        if args.model_run:
            run_model_half(args.model_run)
        else:
            run(Path(environment("SIGNOFF_DIR")))
    except (BenchError, FitError, MeasureError, SpiceError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
