#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py: trim search and upper corner of the simulated channel
# ----------------------------------------------------------------------------
"""The trim bench: the production search of trim.py run on the transistors.

The search runs at 27 C and 3.3 V at the point's process corner; the chosen
code and the nominal code 11 are then measured at the point's own supply and
temperature, which at 27 C and 3.3 V are the search's own runs. Prints
fh_khz, fh_untrimmed_khz and code. Reads the sign-off environment:
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TRIM_CONDITIONS = ".temp 27\n.param vdd=3.3\n"
# Starting guesses for the two pseudo-resistor inputs 10 mV off the fixture's,
# tried in turn where the operating point falls back to a transient one.
GUESSES = ("", ".nodeset v(xdut.xlna.x1.inn)={vdd/2+0.01} v(xdut.xs2.x1.inn)={vdd/2+0.01}\n",
           ".nodeset v(xdut.xlna.x1.inn)={vdd/2-0.01} v(xdut.xs2.x1.inn)={vdd/2-0.01}\n")
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector", re.M)

DECK = """* trim run, code {code}
.include {header}
{conditions}.include {netlist}
.param code={code}
.include {root}/benches/fixture.inc
.include {root}/benches/clock_track.inc
{guesses}Vdd vdd 0 {{vdd}}
Vsig bath vcm dc 0 ac 1
.control
{analysis}
.endc
.end
"""
SWEEP = "ac dec 40 1k 1meg\nwrdata {data} vdb(out)"


class Simulator:
    """Runs one .ac of the channel at a code, in the bench's folder."""

    def __init__(self, folder, header, netlist, point_is_trim_conditions=False):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.point_is_trim_conditions = point_is_trim_conditions
        self.responses = {}
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise trim.TrimError(f"{path} does not exist")

    def response(self, code, at_trim_conditions):
        """(frequency, gain_db) of the channel set to a code; a code is simulated once a condition in this run."""
        key = (code, at_trim_conditions or self.point_is_trim_conditions)
        if key not in self.responses:
            self.responses[key] = self._converged(code, at_trim_conditions)
        return self.responses[key]

    def _converged(self, code, at_trim_conditions):
        """(frequency, gain_db) from the first starting guess that converges."""
        for attempt, guesses in enumerate(GUESSES):
            try:
                return self._run(code, at_trim_conditions, guesses, attempt)
            except trim.TrimError as error:
                failure = error
        try:
            guesses = self._settled_guesses(code, at_trim_conditions)
        except trim.TrimError:
            raise failure from None
        return self._run(code, at_trim_conditions, guesses, len(GUESSES))

    def _settled_guesses(self, code, at_trim_conditions):
        """.nodeset lines from ngspice's transient operating point, for a last attempt.

        Seen at ss, 0 C, 3.6 V, code 26: every stepping method failed, yet a
        Newton operating point started from the settled transient one
        converges. Only that operating point is used: the sweep that follows
        must still converge without a transient fallback.
        """
        data = self._simulate(code, at_trim_conditions, "", "settled", "op\nwrnodev {data}", transient_op=True)
        lines = data.read_text().splitlines() if data.is_file() else []
        guesses = "".join(f".nodeset {line[4:]}\n" for line in lines if line.startswith(".ic "))
        if not guesses:
            raise trim.TrimError(f"no settled operating point at code {code}")
        return guesses

    def _run(self, code, at_trim_conditions, guesses, attempt):
        data = self._simulate(code, at_trim_conditions, guesses, f"{attempt}" * bool(attempt), SWEEP)
        try:
            rows = np.loadtxt(data, ndmin=2)
        except (OSError, ValueError) as error:
            raise trim.TrimError(f"no sweep from code {code}: {error}") from None
        return rows[:, 0], rows[:, 1]

    def _simulate(self, code, at_trim_conditions, guesses, suffix, analysis, transient_op=False):
        """Run one deck and return the path of the data file that it writes."""
        name = f"{'trim' if at_trim_conditions else 'point'}_{code:02d}" + f"_{suffix}" * bool(suffix)
        deck, data, log = (self.folder / f"{name}{end}" for end in (".sp", ".txt", ".log"))
        data.unlink(missing_ok=True)
        deck.write_text(DECK.format(code=code, header=self.header, netlist=self.netlist, root=ROOT, guesses=guesses,
                                    conditions=TRIM_CONDITIONS if at_trim_conditions else "",
                                    analysis=analysis.format(data=data)))
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True)
        output = done.stdout + done.stderr
        log.write_text(output)
        if done.returncode != 0 or ERRORS.search(output) or ("Transient op" in output and not transient_op):
            raise trim.TrimError(f"ngspice failed at code {code}, or its operating point fell back to a transient one; see {log}")
        if at_trim_conditions and "Doing analysis at TEMP = 27.0" not in done.stdout:
            raise trim.TrimError(f"the trim run at code {code} did not run at 27 C; see {log}")
        return data


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        at_trim = float(os.environ["SIGNOFF_TEMP"]) == 27 and float(os.environ["SIGNOFF_VDD"]) == 3.3
        simulator = Simulator(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], at_trim)
        code, _ = trim.search(lambda one: simulator.response(one, True))
        trimmed = trim.upper_corner(*simulator.response(code, False))
        untrimmed = trim.upper_corner(*simulator.response(trim.NOMINAL_CODE, False))
    except KeyError as error:
        print(f"error: {error} is not set", file=sys.stderr)
        return 1
    except trim.TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"fh_khz = {trimmed / 1e3:.6g}")
    print(f"fh_untrimmed_khz = {untrimmed / 1e3:.6g}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
