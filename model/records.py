#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py: long records of the channel model at each corner
# ----------------------------------------------------------------------------
"""Runs the channel model (model/channel.va) in ngspice with the cards that the
model bench fitted at each corner, and writes the records that are too long
for CI: the upper corner at every trim code, the input-referred noise spectrum
and its 100 Hz to 50 kHz integral, and THD against input amplitude at 1 kHz.

    python3 model/records.py RUN [--rst FILE] [--plot FILE] [--work DIR] [-j N]
                                 [--bench-command TEXT]

RUN is the folder that `signoff sim signoff/channel.toml model ... --out RUN`
wrote; each corner's card, header and compiled model are read from
RUN/spec/model/CORNER/ (model.inc, header.spice, channel.osdi), and the bench's
own figures from its command.log. Every run that fails is written down as
failed in the record, and the script then exits with status 1.
"""

import argparse
import math
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import decks  # noqa: E402
import sampled  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = range(32)
NOMINAL_CODE = 11
REFERENCE_HZ = 1e3
NOISE_POINTS = (1, 10, 100, 1e3, 10e3, 50e3, 1e6)          # Hz, the noise table's rows
AMPLITUDES_MV = (0.1, 0.2, 0.5, 1.0, 1.5, 1.6, 1.7, 1.8, 2.0, 2.5, 3.0, 5.0)  # peak, at the electrode
F_SIGNAL = 1e3
THD_STOP = 40e-3           # s: 25 time constants of the first stage's 100 Hz high-pass
THD_PERIODS = 5            # whole periods at the end of the run, stage 2's slow decay fitted out
THD_POINTS = 200           # samples a period in the fit
MIN_FUNDAMENTAL = 1e-6     # V peak at the output: below it there is no signal to refer to
CHECK_TOLERANCE = 0.005    # relative, against the model bench's own figures of the same card


class RecordError(Exception):
    """A run failed, or its input or output is missing or garbled."""


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def checked_sweep(frequency, values):
    """Frequency and value arrays, or RecordError when they are garbled."""
    frequency = np.asarray(frequency, float)
    values = np.asarray(values, float)
    if frequency.ndim != 1 or len(frequency) < 3 or values.shape[0] != len(frequency):
        raise RecordError(f"the sweep has {len(frequency)} frequencies and {values.shape[0]} values")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))) or frequency.min() <= 0:
        raise RecordError("the sweep holds a value that is not a positive finite number")
    if np.any(np.diff(frequency) <= 0):
        raise RecordError("the sweep's frequencies do not rise")
    return frequency, values


def upper_corner(frequency, gain_db, reference_hz=REFERENCE_HZ):
    """First frequency above reference_hz where the gain is 3 dB below its value there (log interpolation)."""
    frequency, gain_db = checked_sweep(frequency, gain_db)
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise RecordError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz misses the {reference_hz:g} Hz reference")
    logs = np.log(frequency)
    level = float(np.interp(math.log(reference_hz), logs, gain_db)) - 3.0
    for index in np.flatnonzero((frequency > reference_hz) & (gain_db < level)):
        above = gain_db[index - 1]
        if above < level:
            raise RecordError("the gain is 3 dB down already at the reference")
        share = (above - level) / (above - gain_db[index])
        return float(math.exp(logs[index - 1] + share * (logs[index] - logs[index - 1])))
    raise RecordError("the gain never falls 3 dB within the sweep")


def density_at(frequency, density, where):
    """Noise density at `where`, interpolated in log-log, which must lie within the sweep."""
    frequency, density = checked_sweep(frequency, density)
    if np.any(density <= 0):
        raise RecordError("the noise density is not positive")
    if not frequency[0] * (1 - 1e-9) <= where <= frequency[-1] * (1 + 1e-9):
        raise RecordError(f"{where:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(where), np.log(frequency), np.log(density))))


def thd_pct(time, value, f_signal=F_SIGNAL, periods=THD_PERIODS):
    """THD (harmonics 2 to 9) and fundamental (V peak) over the last whole periods of a transient.

    The waveform is resampled on THD_POINTS a period and fitted by
    benches/sampled.py with a polynomial drift, which takes out what is left of
    the high-pass transients.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or value.shape != time.shape or len(time) < 10:
        raise RecordError(f"the transient holds {len(time)} times and {value.shape} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise RecordError("the transient's time does not rise or a value is not finite")
    if f_signal != sampled.F_SIGNAL:
        raise RecordError(f"benches/sampled.py fits {sampled.F_SIGNAL:g} Hz, not {f_signal:g} Hz")
    start = time[-1] - periods / f_signal
    if start < time[0]:
        raise RecordError(f"the run lasts {time[-1] - time[0]:.3g} s, shorter than {periods} periods")
    count = periods * THD_POINTS
    instants = start + np.arange(count) / (THD_POINTS * f_signal)
    values = np.interp(instants, time, value)
    try:
        fundamental = abs(sampled.fit(instants, values, sampled.THD_DRIFT)[1])
        if fundamental < MIN_FUNDAMENTAL:
            raise RecordError(f"the fundamental is {fundamental:.3g} V peak, no signal")
        thd = sampled.thd_pct(instants, values)
    except sampled.DataError as error:
        raise RecordError(str(error)) from None
    return thd, fundamental


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def load(path, columns):
    """Rows of a wrdata file with the expected number of columns, all finite."""
    try:
        return decks.load(path, columns, least_rows=3)
    except decks.DeckError as error:
        raise RecordError(str(error)) from None


def conditions(header):
    """Temperature and supply of a corner: the last .temp and .param vdd of its header, as ngspice takes them."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {header}: {error}") from None
    temps = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.M | re.I)
    vdds = re.findall(r"^\.param\s+.*\bvdd\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
    if not temps or not vdds:
        raise RecordError(f"{header} sets no .temp or no .param vdd")
    try:
        return float(temps[-1]), float(vdds[-1])
    except ValueError:
        raise RecordError(f"{header}: .temp {temps[-1]} or vdd {vdds[-1]} is not a number") from None


def bench_figures(log):
    """The model bench's printed figures (name = value) of one corner."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {log}: {error}") from None
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            raise RecordError(f"{log}: {name} = {value} is not a number") from None
    return figures


class Corner:
    """One corner's card, header, compiled model and bench figures, from the model bench's run folder."""

    def __init__(self, run, name):
        self.name = name
        self.folder = Path(run) / "spec" / "model" / name
        self.card, self.header, self.osdi = (self.folder / f for f in ("model.inc", "header.spice", "channel.osdi"))
        for path in (self.card, self.header, self.osdi):
            if not path.is_file():
                raise RecordError(f"{path} does not exist")
        if ".model channel_model channel" not in self.card.read_text():
            raise RecordError(f"{self.card} holds no .model channel_model channel card")
        self.temp, self.vdd = conditions(self.header)
        self.figures = bench_figures(self.folder / "command.log")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# the model as benches/model.py runs it: electrode at the input, trim pins through 1 kohm
DECK = """* records: {title}
* Generated by model/records.py; rerun with it.
.include {header}
.param code={code}
.include {root}/benches/electrode.inc
.include {card}
Vdd vdd 0 {{vdd}}
Vcm vcms 0 {{vdd/2}}
Rcm vcms vcm 1k
xel in bath electrode
Vsig bath vcm {source}
.include {root}/benches/trim_pins.inc
Rrst rst 0 1k
Nch vdd 0 in vcm out rst t4 t3 t2 t1 t0 channel_model
{options}
.control
set num_threads=1
pre_osdi {osdi}
{analysis}
.endc
.end
"""

AC = """ac dec 100 100 10meg
wrdata {data} vdb(out)"""

# spectrum 1 Hz to 1 MHz, then the band's integral as benches/noise.sp takes it
NOISE = """ac lin 1 1k 1k
let a1k = mag(v(out))
set a1kval = $&a1k
echo "a1k = $&a1k"
noise v(out) vsig dec 40 1 1meg
setplot noise1
let referred = onoise_spectrum / $a1kval
wrdata {data} referred inoise_spectrum
noise v(out) vsig dec 40 100 50k
setplot noise4
let vn = onoise_total / $a1kval
echo "vn = $&vn"
"""

# sine from the operating point; 1 us steps at most
TRAN = """tran 1u {stop} 0 1u
wrdata {data} v(out)"""
TRAN_OPTIONS = """.save v(out)"""


class Runner:
    """Writes and runs one corner's decks in a work folder."""

    def __init__(self, corner, folder):
        self.corner, self.folder = corner, Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    def run(self, name, analysis, code=NOMINAL_CODE, source="dc 0 ac 1", options="", expect=()):
        deck, data = self.folder / f"{name}.sp", self.folder / f"{name}.txt"
        data.unlink(missing_ok=True)
        c = self.corner
        text = DECK.format(title=f"{name} at {c.name}", header=c.header, code=code, root=ROOT, card=c.card,
                           source=source, options=options, osdi=c.osdi, analysis=analysis.format(data=data, stop=THD_STOP))
        try:
            return data, decks.run(deck, text, expect, timeout=600)
        except decks.DeckError as error:
            raise RecordError(str(error)) from None


def measure_code(runner, code):
    data, _ = runner.run(f"ac_{code:02d}", AC, code=code)
    rows = load(data, 2)
    return upper_corner(rows[:, 0], rows[:, 1])


def measure_noise(runner):
    data, values = runner.run("noise", NOISE, expect=("a1k", "vn"))
    rows = load(data, 4)
    frequency, referred, inoise = rows[:, 0], rows[:, 1], rows[:, 3]
    if not np.allclose(rows[:, 2], frequency):
        raise RecordError(f"{data}: the two spectra's frequencies differ")
    return dict(gain_1k=values["a1k"], vn=values["vn"],
                referred={f: density_at(frequency, referred, f) for f in NOISE_POINTS},
                inoise={f: density_at(frequency, inoise, f) for f in NOISE_POINTS})


def measure_thd(runner, amplitude_mv):
    data, _ = runner.run(f"thd_{amplitude_mv:g}mv", TRAN, source=f"dc 0 sin(0 {amplitude_mv:g}m {F_SIGNAL:g})",
                         options=TRAN_OPTIONS)
    rows = load(data, 2)
    return thd_pct(rows[:, 0], rows[:, 1])


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def table(header, rows):
    """A reStructuredText simple table."""
    cells = [header] + rows
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * w for w in widths)

    def line(row):
        return "  ".join(cell.ljust(w) for cell, w in zip(row, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def show(value, form):
    """A figure, or the word failed."""
    return "failed" if value is None else format(value, form)


def git_state(outputs=()):
    """The commit, and whether files other than this script's own outputs differ from it."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain"], capture_output=True, text=True)
    except OSError:
        return "an unknown commit"
    if head.returncode != 0:
        return "an unknown commit"
    own = {str(Path(output).resolve()) for output in outputs}
    changed = [line[3:] for line in dirty.stdout.splitlines() if str((ROOT / line[3:]).resolve()) not in own]
    return f"commit {head.stdout.strip()}" + (" with local changes" if changed else "")


def write_record(path, args, corners, results, failures):
    fh, noise, thd = results["fh"], results["noise"], results["thd"]
    names = list(CORNERS)
    bench = args.bench_command or "a command not given to the script"
    lines = [
        ".. " + "-" * 74,
        ".. model_records.rst: records of the channel model at three corners",
        ".. " + "-" * 74,
        ".. Generated by model/records.py from the model bench's run in",
        f".. {args.run}; do not edit by hand. Made by:",
        f"..   {shlex.join(['python3', 'model/records.py'] + list(args.argv))}",
        "",
        "Channel model records",
        "=====================",
        "",
        "Every figure below is from the behavioural model (model/channel.va), not",
        "from the transistors, unless it says otherwise. Each corner's card was",
        f"fitted by benches/model.py in the run ``{bench}``",
        f"(folder {args.run}, {git_state((args.rst, args.plot))}), and model/records.py ran the model",
        "with that card in ngspice, the electrode of benches/electrode.inc at its",
        "input and the trim pins of benches/trim_pins.inc, at the corner's own",
        "temperature and supply:",
        "",
    ]
    rows = []
    for name in names:
        corner = corners.get(name)
        rows.append([name, "failed" if corner is None else f"{corner.temp:g} C",
                     "failed" if corner is None else f"{corner.vdd:g} V"])
    lines += table(["Corner", "Temperature", "Supply"], rows) + [""]

    # upper corner against code
    lines += ["Upper corner against trim code", "------------------------------", "",
              "The -3 dB point against the 1 kHz gain, from ``ac dec 100 100 10meg``",
              "of the model at each code (kHz; model, at each corner's own temperature",
              "and supply, so not at the trim point of 27 C and 3.3 V).", ""]
    rows = [[str(code)] + [show(None if fh.get((name, code)) is None else fh[(name, code)] / 1e3, ".2f")
                            for name in names] for code in CODES]
    lines += table(["Code"] + [f"{name}, kHz" for name in names], rows) + [""]
    nearest = []
    for name in names:
        got = {code: fh.get((name, code)) for code in CODES}
        if all(v is not None for v in got.values()):
            code = min(CODES, key=lambda c: abs(got[c] - 50e3))
            nearest.append(f"{name} code {code} ({got[code] / 1e3:.2f} kHz)")
        else:
            nearest.append(f"{name} not found, a code failed")
    lines += ["The code nearest 50 kHz at each corner's own conditions (model): " + "; ".join(nearest) + ".", ""]
    compare = []
    for name in names:
        corner = corners.get(name)
        if corner is None:
            continue
        pairs = [f"code {c}: {corner.figures[f'fh_khz_code{c}']:.2f} kHz transistors, "
                 f"{corner.figures[f'fh_model_khz_code{c}']:.2f} kHz model"
                 for c in (4, 11, 25) if f"fh_khz_code{c}" in corner.figures and f"fh_model_khz_code{c}" in corner.figures]
        if pairs:
            compare.append(f"{name}, " + "; ".join(pairs))
    if compare:
        lines += ["The same model bench run compared the model with the transistor channel's",
                  "own .ac (first stage extracted, stage 2, bias and buffer schematics) at",
                  "codes 4, 11 and 25, which no fit reads: " + ". ".join(compare) + ".", ""]

    # noise
    lines += ["Input-referred noise", "--------------------", "",
              "``noise v(out) vsig dec 40 1 1meg`` of the model at code 11, electrode",
              "included. *Output / A(1 kHz)* is the output noise over the 1 kHz gain, as",
              "benches/noise.sp refers it; *inoise* is ngspice's inoise_spectrum, the",
              "output noise over the gain at each frequency (nV/sqrt(Hz); model).",
              "The amplifier's white and 1/f terms are fitted from 100 Hz to 50 kHz, so",
              "the spectrum outside that band is their extrapolation, with the",
              "electrode's own noise, and not a fit to the transistors there.", ""]
    header = ["Frequency"]
    for name in names:
        header += [f"{name}, output / A(1 kHz)", f"{name}, inoise"]
    rows = []
    for f in NOISE_POINTS:
        row = [f"{f:g} Hz" if f < 1e3 else f"{f / 1e3:g} kHz" if f < 1e6 else f"{f / 1e6:g} MHz"]
        for name in names:
            got = noise.get(name)
            row += [show(None if got is None else got["referred"][f] * 1e9, ".4g"),
                    show(None if got is None else got["inoise"][f] * 1e9, ".4g")]
        rows.append(row)
    total = ["100 Hz to 50 kHz, uVrms"]
    for name in names:
        got = noise.get(name)
        total += [show(None if got is None else got["vn"] * 1e6, ".4g"), ""]
    lines += table(header, rows + [total]) + [""]
    lines += ["The integral is ngspice's onoise_total over 100 Hz to 50 kHz divided by the",
              "1 kHz gain, as in benches/noise.sp."]
    quoted = [f"{name} {corners[name].figures['vn_uvrms']:.4g} uVrms" for name in names
              if name in corners and "vn_uvrms" in corners[name].figures]
    if quoted:
        lines += ["The transistor channel's own figure in the same model bench run: " + ", ".join(quoted) + "."]
    lines += [""]

    # THD
    lines += ["THD against amplitude", "---------------------", "",
              f"A sine at 1 kHz at the electrode from the operating point, ``tran 1u {THD_STOP * 1e3:g}m``",
              "at code 11; harmonics 2 to 9 of v(out) over the last",
              f"{THD_PERIODS} whole periods, resampled at {THD_POINTS} points a period, with stage 2's slow",
              "high-pass decay fitted out as a 4th-order polynomial (benches/sampled.py);",
              "the first stage's 100 Hz high-pass has decayed over 25 time constants.",
              "Out is the fundamental at the output (V peak). Model, at ngspice's",
              "default tolerances.", "",
              "**The model has no weak nonlinearity below its output limiter**, which",
              "holds the output within swing_low and vdd - swing_high (the buffer's",
              "swing measured by the model bench) with a 10 mV soft knee. Below",
              "clipping its THD is the numerical floor of the run and the fit, not a",
              "prediction of the transistors'. The transistor figure at 0.5 mV peak is",
              "the thd bench's, about 0.05 % (0.040 to 0.049 % over the three corners",
              "in the CI run of the datasheet's results, section 5).", ""]
    header = ["Amplitude, mV peak"]
    for name in names:
        header += [f"{name}, THD %", f"{name}, out V"]
    rows = []
    for amplitude in AMPLITUDES_MV:
        row = [f"{amplitude:g}"]
        for name in names:
            got = thd.get((name, amplitude))
            row += [show(None if got is None else got[0], ".3g"), show(None if got is None else got[1], ".4f")]
        rows.append(row)
    lines += table(header, rows) + [""]

    # failures
    lines += ["Failures", "--------", ""]
    if failures:
        lines += [f"- {failure}" for failure in failures]
        lines += ["", "model/records.py exited with status 1 on this record."]
    else:
        lines += ["None: every run finished and every cross-check against the model bench held."]
    Path(path).write_text("\n".join(lines) + "\n")


def draw(path, corners, fh, failures):
    """fh against code at each corner, model."""
    curves = {}
    for name in CORNERS:
        points = [(code, fh[(name, code)]) for code in CODES if fh.get((name, code)) is not None]
        if points:
            curves[name] = np.array(points)
    if not curves:
        failures.append(f"{path}: no upper corner was measured, so nothing was drawn")
        return
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error:
        failures.append(f"{path}: matplotlib is missing ({error})")
        return
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    ax.axhspan(45, 55, color="0.9", label="45 to 55 kHz")
    for name, style in zip(CORNERS, ("o-", "s-", "^-")):
        if name in curves:
            corner = corners[name]
            ax.plot(curves[name][:, 0], curves[name][:, 1] / 1e3, style, ms=3, lw=1,
                    label=f"{name}, {corner.temp:g} C, {corner.vdd:g} V")
    ax.axvline(NOMINAL_CODE, color="0.5", lw=0.8, ls=":")
    ax.set_xlabel("trim code")
    ax.set_ylabel("upper corner, kHz")
    ax.set_title("Upper corner against trim code (model)", fontsize=10)
    ax.set_xlim(0, 31)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": "model/records.py"})
    plt.close(fig)


def check_against_bench(corner, fh, noise, failures):
    """The model bench's own figures of the same card must come out again."""
    pairs = [(f"fh_model_khz_code{code}", fh.get((corner.name, code)), 1e-3) for code in (0, NOMINAL_CODE, 31)]
    got = noise.get(corner.name)
    pairs.append(("vn_model_uvrms", None if got is None else got["vn"], 1e6))
    for key, value, scale in pairs:
        if value is None:
            continue
        if key not in corner.figures:
            failures.append(f"{corner.name}: the model bench printed no {key}, so the cross-check cannot run")
        elif abs(value * scale / corner.figures[key] - 1) > CHECK_TOLERANCE:
            failures.append(f"{corner.name}: {key} is {value * scale:.5g} here and {corner.figures[key]:.5g} "
                            f"in the model bench, more than {CHECK_TOLERANCE:.1%} apart")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Records of the channel model at three corners.")
    parser.add_argument("run", help="the model bench's run folder (signoff sim ... --out RUN)")
    parser.add_argument("--rst", default=str(ROOT / "doc" / "model_records.rst"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "model_fh_code.png"))
    parser.add_argument("--work", default=str(ROOT / "build" / "records" / "runs"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--bench-command", default="", help="the command that made RUN, for the record")
    args = parser.parse_args(argv)
    args.argv = sys.argv[1:] if argv is None else list(argv)
    for path in (args.rst, args.plot):
        Path(path).parent.mkdir(parents=True, exist_ok=True)

    failures, corners = [], {}
    for name in CORNERS:
        try:
            corners[name] = Corner(Path(args.run).resolve(), name)
        except RecordError as error:
            failures.append(f"{name}: {error}")

    jobs = []
    for name, corner in corners.items():
        runner = Runner(corner, Path(args.work).resolve() / name)
        jobs += [("fh", (name, code), f"{name}, upper corner at code {code}", measure_code, (runner, code))
                 for code in CODES]
        jobs += [("noise", name, f"{name}, noise", measure_noise, (runner,))]
        jobs += [("thd", (name, amplitude), f"{name}, THD at {amplitude:g} mV", measure_thd, (runner, amplitude))
                 for amplitude in AMPLITUDES_MV]

    results = {"fh": {}, "noise": {}, "thd": {}}
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [(kind, key, label, pool.submit(function, *inputs)) for kind, key, label, function, inputs in jobs]
        for kind, key, label, future in futures:
            try:
                results[kind][key] = future.result()
            except RecordError as error:
                results[kind][key] = None
                failures.append(f"{label}: {error}")

    for corner in corners.values():
        check_against_bench(corner, results["fh"], results["noise"], failures)

    draw(args.plot, corners, results["fh"], failures)
    write_record(args.rst, args, corners, results, failures)
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    print(f"wrote {args.rst} and {args.plot}; {len(failures)} failure(s)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
