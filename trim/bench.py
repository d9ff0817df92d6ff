#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py: trim search and upper corner of the simulated channel
# ----------------------------------------------------------------------------
"""The trim bench: the production procedure run on the transistors.

The simulated tester (SimulatedTester) is the channel in its fixture, whose
.ac is read at the sweep plan's points. The procedure (trim/procedure.py)
searches the code at 27 C and 3.3 V at the point's process corner and writes
its record and sweeps in the run's folder (record/, sweeps/); the chosen code
and the nominal code 11 are then measured at the point's own supply and
temperature, which at 27 C and 3.3 V are the search's own runs. The runs at
27 C and 3.3 V are the same for every point of a process corner, and are made
once for them all (SHARED). Prints fh_khz, fh_untrimmed_khz and code. Reads
the sign-off environment: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_TEMP and SIGNOFF_VDD. Runs as python3 trim/bench.py or python3 -m
trim.bench from the project's root.
"""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import settle_op  # noqa: E402
from trim import plan, procedure, tester, trim  # noqa: E402

TRIM_TEMP, TRIM_VDD = plan.TEMP_C, plan.VDD_V
TRIM_CONDITIONS = f".temp {TRIM_TEMP:g}\n.param vdd={TRIM_VDD:g}\n"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector", re.M)
SETTLE_INCLUDE = ROOT / "benches" / "settle_op.inc"

DECK = """* trim run, code {code}
.include {header}
{conditions}.include {netlist}
.param code={code}
.include {root}/benches/fixture.inc
.include {root}/benches/clock_track.inc
{state}Vdd vdd 0 {{vdd}}
Vsig bath vcm dc 0 ac 1
.control
{analysis}
.endc
.end
"""
# The plan's points lie on the decade grid from the reference. ngspice spreads
# its points evenly from start to stop, so the stop is the plan's last point,
# raised by 1e-9 so that rounding keeps it in the count.
SWEEP_STOP_HZ = plan.FREQUENCIES_HZ[-1] * (1 + 1e-9)
SWEEP = (f"ac dec {plan.POINTS_PER_DECADE} {plan.FREQUENCIES_HZ[0]:.12g} {SWEEP_STOP_HZ:.12g}\n"
         "wrdata {data} vdb(out)")
# The settled state at a point's conditions: the fixture's settle solve at the
# nominal code, then rst kept high and the node voltages written, so that each
# code's run starts Newton from them (settle_op.settled_params) and solves no
# settled state of its own. A code whose run fails from it solves its own.
# wrnodev writes its file name in lower case, so it takes the name alone: the
# run's folder is ngspice's working folder.
KEEP_SETTLED = ".param rst_dc={vdd}\n"
WRITE_STATE = "op\nwrnodev {name}"
# Runs at the trim conditions are the same for every point of one process corner
# (the header differs only in its temperature and supply, which the trim
# conditions override): they are made once, in this folder beside the points'
# folders, and the other points of the corner copy them.
SHARED = "trim_conditions"


class Simulator:
    """Runs one .ac of the channel at a code, in the bench's folder."""

    def __init__(self, folder, header, netlist, temp=TRIM_TEMP, vdd=TRIM_VDD):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.point_is_trim_conditions = temp == TRIM_TEMP and vdd == TRIM_VDD
        self.responses, self.states = {}, {}
        for path in (self.header, self.netlist, SETTLE_INCLUDE):
            if not path.is_file():
                raise trim.TrimError(f"{path} does not exist")
        # what makes this point's process corner for a run at the trim
        # conditions: the header without its comments, temperature and supply,
        # and the netlist
        header = [line for line in self.header.read_text().splitlines()
                  if not line.startswith(("*", ".temp", ".param vdd="))]
        self.corner_digest = hashlib.sha256(("\n".join(header) + "\0" + self.netlist.read_text()).encode()).hexdigest()

    def response(self, code, at_trim_conditions):
        """(frequency, gain_db) of the channel set to a code; a code is simulated once a condition in this run."""
        key = (code, at_trim_conditions or self.point_is_trim_conditions)
        if key not in self.responses:
            self.responses[key] = self._converged(code, at_trim_conditions)
        return self.responses[key]

    def _converged(self, code, at_trim_conditions):
        """(frequency, gain_db), from the settled state at the nominal code, or else from the run's own settle solve."""
        try:
            return self._run(code, at_trim_conditions, self._settled(at_trim_conditions), "")
        except trim.TrimError as error:
            failure = error
        try:
            return self._run(code, at_trim_conditions, "", "own")
        except trim.TrimError as error:
            raise trim.TrimError(f"{failure}; and from its own settled state: {error}") from None

    def _settled(self, at_trim_conditions):
        """The .param lines of the settled state under these conditions, solved once a run."""
        if at_trim_conditions not in self.states:
            data = self._simulate(trim.NOMINAL_CODE, self._conditions(at_trim_conditions), KEEP_SETTLED, "settled",
                                  WRITE_STATE)
            try:
                self.states[at_trim_conditions] = settle_op.settled_params(SETTLE_INCLUDE.read_text(),
                                                                           data.read_text())
            except (OSError, ValueError) as error:
                raise trim.TrimError(f"no settled state: {error}") from None
        return self.states[at_trim_conditions]

    def _run(self, code, at_trim_conditions, state, suffix):
        data = self._simulate(code, self._conditions(at_trim_conditions), state, suffix, SWEEP)
        try:
            rows = np.loadtxt(data, ndmin=2)
        except (OSError, ValueError) as error:
            raise trim.TrimError(f"no sweep from code {code}: {error}") from None
        return plan.pick(rows[:, 0], rows[:, 1])

    @staticmethod
    def _conditions(at_trim_conditions):
        return TRIM_CONDITIONS if at_trim_conditions else ""

    def _simulate(self, code, conditions, state, suffix, analysis):
        """Run one deck under conditions and return the path of the data file that it writes.

        A run at the trim conditions is made once for all points of a process
        corner (SHARED): the first point to need it runs it under a lock, and
        the others wait for it and copy its data and log, or its failure.
        """
        at_trim_conditions = conditions == TRIM_CONDITIONS
        if not at_trim_conditions:
            return self._simulate_here(code, conditions, state, suffix, analysis)
        shared = self.folder.parent / SHARED
        shared.mkdir(exist_ok=True)
        key = self._shared_key(code, state, suffix, analysis)
        with open(shared / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            failed = shared / f"{key}.failed"
            if failed.is_file():
                raise trim.TrimError(failed.read_text())
            if not (shared / f"{key}.log").is_file():
                try:
                    data = self._simulate_here(code, conditions, state, suffix, analysis)
                except trim.TrimError as error:
                    failed.write_text(str(error))
                    raise
                if data.is_file():
                    shutil.copyfile(data, shared / f"{key}.txt")
                shutil.copyfile(data.with_suffix(".log"), shared / f"{key}.log")
                return data
        _, data, log = self._paths(code, at_trim_conditions, suffix)
        data.unlink(missing_ok=True)
        if (shared / f"{key}.txt").is_file():
            shutil.copyfile(shared / f"{key}.txt", data)
        log.write_text(f"* the same run as {shared / key}.log, made for another point of this process corner\n"
                       + (shared / f"{key}.log").read_text())
        return data

    def _shared_key(self, code, state, suffix, analysis):
        """What makes a run at the trim conditions: the process corner and the
        run's own inputs."""
        digest = hashlib.sha256()
        for part in (self.corner_digest, str(ROOT), str(code), state, suffix, analysis):
            digest.update(part.encode() + b"\0")
        return digest.hexdigest()[:20]

    def _paths(self, code, at_trim_conditions, suffix):
        """The deck, data and log of one run in this point's folder."""
        name = f"{'trim' if at_trim_conditions else 'point'}_{code:02d}" + f"_{suffix}" * bool(suffix)
        return tuple(self.folder / f"{name}{end}" for end in (".sp", ".txt", ".log"))

    def _simulate_here(self, code, conditions, state, suffix, analysis):
        """Run one deck in this point's folder."""
        at_trim_conditions = conditions == TRIM_CONDITIONS
        deck, data, log = self._paths(code, at_trim_conditions, suffix)
        data.unlink(missing_ok=True)
        deck.write_text(DECK.format(code=code, header=self.header, netlist=self.netlist, root=ROOT, state=state,
                                    conditions=conditions, analysis=analysis.format(data=data, name=data.name)))
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True)
        output = done.stdout + done.stderr
        log.write_text(output)
        if done.returncode != 0 or ERRORS.search(output) or "Transient op" in output:
            raise trim.TrimError(f"ngspice failed at code {code}, or its operating point fell back to a transient one; see {log}")
        if at_trim_conditions and "Doing analysis at TEMP = 27.0" not in done.stdout:
            raise trim.TrimError(f"the trim run at code {code} did not run at 27 C; see {log}")
        return data


class SimulatedTester:
    """The tester of trim/tester.py on the simulated channel at the trim conditions.

    The .ac is taken at the operating point, so the waits are already over.
    """

    def __init__(self, simulator):
        self.simulator = simulator
        self.code = None

    def conditions(self):
        return TRIM_TEMP, TRIM_VDD

    def set_trim(self, bits):
        self.code = tester.code_of(bits)

    def wait(self, seconds):
        pass

    def measure_gain(self, frequencies):
        if list(frequencies) != list(plan.FREQUENCIES_HZ):
            raise trim.TrimError("the simulated tester measures at the plan's points only")
        return self.simulator.response(self.code, True)


def process_corner(header):
    """The kit's sections that make the process corner, as a part id: sim_mos_tt_res_typ_cap_typ."""
    sections = {}
    for line in Path(header).read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib":
            sections[Path(fields[1]).name] = fields[2]
    names = [sections.get(f"corner{kind}.lib") for kind in ("MOShv", "RES", "CAP")]
    if None in names:
        raise trim.TrimError(f"{header} does not load the corner libraries of the hv MOS, rppd and cmim")
    return "sim_" + "_".join(names)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        simulator = Simulator(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
        record = procedure.trim_part(SimulatedTester(simulator), process_corner(os.environ["SIGNOFF_HEADER"]))
        procedure.write_record(record, Path(folder) / "record", replace=True)
        sweeps = Path(folder) / "sweeps"
        sweeps.mkdir(exist_ok=True)
        for sweep in record["sweeps"]:
            tester.write_sweep(tester.sweep_path(sweeps, sweep["code"]), record["part"], sweep["code"],
                               sweep["temp_c"], sweep["vdd_v"], sweep["frequency_hz"], sweep["gain_db"])
        code = record["code"]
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
