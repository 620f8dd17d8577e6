"""The trim bench: one die of the macro in one ngspice session, trimmed at
27 C and 1.8 V, then measured with its codes held at the run's temperature and
supply (alterparam and reset keep the die's mismatch).

    python3 -m emevga.spicedie [--report] [--limit DB] [--law-only]

It runs under the sign-off ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR,
$SIGNOFF_TEMP, $SIGNOFF_VDD) from the repository's root, and exits as
`python3 -m emevga.trim` does: 0 with the figures printed, 1 on a failed
simulation or measurement or (without --report) codes out of reach, 3 when
the trimmed law misses the limit (without --report)."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError
from .ngspice import Session, SpiceError, reload_warm
from .trim import (LAW_LIMIT_DB, LAW_POINTS, TRIM_TEMP, TRIM_VDD, VCTRL_HIGH, VCTRL_LOW, VCTRL_OVER, CI_MID, CS_MID,
                   Tester, TrimError, lin_range, line_gains, report, verdict)

GAIN_HZ = 10e3
LIN_POINTS = [round(0.05 + 0.025 * k, 3) for k in range(53)]

DECK = """* emevga trim: one die
.include {header}
.include {netlist}
.include {root}/ip/emevga.spice
.include {root}/bench/macro.inc
.include {nodeset}
* every operating point starts from the nodesets, converged tightly so that the start does not show in the gains
.options reltol=1e-5

vdd vdd 0 {{vdd}}
xdut inp inn outp outn vctrl iptat vref d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0 vdd_dut 0 emevga
vctl vctrl_src 0 dc 0.7
vinp inp_src 0 dc 0.9 ac 0.5
vinn inn_src 0 dc 0.9 ac 0.5 180
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"${name} is not set: run the trim bench through the sign-off")
    return value


class SpiceDie:
    def __init__(self, session):
        self.session = session
        self.codes = (CI_MID, CS_MID)
        self.temp = None
        self.vdd = None
        self.cache = {}

    def conditions(self, temp, vdd, codes=None):
        codes = codes or self.codes
        if (temp, vdd, codes) == (self.temp, self.vdd, self.codes):
            return
        ci, cs = codes
        self.session.command(f"alterparam vdd={vdd}")
        self.session.command(f"alterparam ci={ci}")
        self.session.command(f"alterparam cs={cs}")
        self.session.command("reset")
        # reset restores the deck's .temp, so the run's temperature goes after it
        self.session.command(f"option temp={temp}")
        self.temp, self.vdd, self.codes = temp, vdd, codes

    def operating_point(self):
        """Node voltages of the operating point at the present conditions and vctrl."""
        self.session.analysis("op")
        voltages = self.session.node_voltages()
        self.session.command("destroy all")
        return voltages

    def probe(self, log):
        """Show that the circuit moved with the temperature: bias diode and supply current."""
        self.session.analysis("op")
        diode = self.session.scalar("v(iptat)")
        supply = self.session.scalar("i(vsense)")
        self.session.command("destroy all")
        log(f"at {self.temp} C, {self.vdd} V: iptat diode {diode:.4f} V, supply current {supply * 1e6:.2f} uA")

    def response(self, vctrl, sweep):
        self.session.command(f"alter @vctl[dc] = {vctrl}")
        self.session.analysis(sweep)
        out = self.session.vector("v(outp)") - self.session.vector("v(outn)")
        inp = self.session.vector("v(inp)") - self.session.vector("v(inn)")
        frequency = np.real(self.session.vector("frequency"))
        # each sweep's vectors are copied out, then freed: a die makes hundreds of them
        self.session.command("destroy all")
        return frequency, np.abs(out / inp)

    def gain_db(self, vctrl):
        key = (self.temp, self.vdd, self.codes, vctrl)
        if key not in self.cache:
            _, magnitude = self.response(vctrl, f"ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}")
            self.cache[key] = float(20 * np.log10(magnitude[0]))
        return self.cache[key]

    def gains(self, ci, cs, points):
        self.conditions(self.temp, self.vdd, (ci, cs))
        return [self.gain_db(point) for point in points]

    def bandwidth_mhz(self, vctrl):
        frequency, magnitude = self.response(vctrl, "ac dec 20 1k 200Meg")
        return measure.bandwidth(frequency, magnitude) / 1e6


def warm_start(session, die, deck, nodeset, log, temp=TRIM_TEMP, vdd=TRIM_VDD):
    """The die's operating point at its present codes, temp and vdd becomes the deck's nodesets
    (ngspice.reload_warm); the same die, loaded again, is returned at those conditions."""
    again, codes = SpiceDie(session), die.codes
    moved, name = reload_warm(session, deck, nodeset, die.operating_point(),
                              f"the die's operating point at codes {codes[0]}/{codes[1]}, {temp:g} C and {vdd:g} V "
                              "(trim bench, warm start)",
                              prepare=lambda: again.conditions(temp, vdd, codes))
    if moved > 1e-4:
        raise TrimError(f"the deck loaded again is not the same die: {name} moved {moved:.3g} V")
    log(f"warm start at {temp:g} C, {vdd:g} V: the die's operating point as nodesets; no node moved more than "
        f"{moved:.2g} V")
    again.probe(log)
    return again


def run_spice(limit, clip=False, law_only=False):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    root = Path.cwd()
    deck, nodeset = folder / "trim.sp", folder / "nodeset.spice"
    nodeset.write_text("* no nodesets: the first operating point starts cold\n")
    deck.write_text(DECK.format(header=header, netlist=netlist, root=root, nodeset=nodeset))
    log_path = folder / "trim.log"
    with log_path.open("w") as log_file:
        def log(line):
            print(line)
            log_file.write(line + "\n")

        session = Session(echo=lambda line: log_file.write(line + "\n"))
        try:
            for setting in ("set ngbehavior=hsa", "set num_threads=1", "set ng_nomodcheck"):
                session.command(setting)
            session.load(str(deck))
            die = SpiceDie(session)
            die.conditions(TRIM_TEMP, TRIM_VDD)
            die = warm_start(session, die, deck, nodeset, log)
            tester = Tester(die, log, clip=clip)
            untrimmed = tester.gains(CI_MID, CS_MID, [VCTRL_LOW, VCTRL_HIGH, VCTRL_OVER])
            ci, cs = tester.run()

            die.conditions(temp, vdd, (ci, cs))
            if (temp, vdd) != (TRIM_TEMP, TRIM_VDD):
                # the held law away from 27 C and 1.8 V: nodesets from there
                die = tester.die = warm_start(session, die, deck, nodeset, log, temp, vdd)
            else:
                die.probe(log)
            extra = {
                "gain_lo_db": untrimmed[0],
                "gain_hi_db": untrimmed[1],
                "gain_over_db": untrimmed[2],
            }
            if not law_only:
                extra["bw_mhz"] = die.bandwidth_mhz(VCTRL_HIGH)
                extra["lin_range_db"] = lin_range(LIN_POINTS, line_gains(LIN_POINTS, die.gain_db))
            return report(tester, ci, cs, extra, limit, log)
        except (SpiceError, MeasureError) as error:
            raise TrimError(str(error)) from error


def main(argv=None):
    parser = argparse.ArgumentParser(description="emevga trim bench: one die of the macro in ngspice")
    parser.add_argument("--report", action="store_true",
                        help="clip codes that are out of reach, print the figures and leave the limits to the sign-off")
    parser.add_argument("--limit", type=float, default=LAW_LIMIT_DB, help="largest law error of a good die (dB)")
    parser.add_argument("--law-only", action="store_true",
                        help="with the codes held, measure the law and its range alone (no bandwidth, no linear range)")
    args = parser.parse_args(argv)
    try:
        passed = run_spice(args.limit, clip=args.report, law_only=args.law_only)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return verdict(passed, args.limit, args.report)


if __name__ == "__main__":
    sys.exit(main())
