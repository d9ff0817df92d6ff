#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py: block runs, fitted model, model against transistors
# ----------------------------------------------------------------------------
"""The model bench, at one corner.

Block runs: the four blocks wired as in the channel, electrode at the input and
sampler on the output, at codes 0, 11 and 31 (.op and .ac), the first stage's
noise at code 11 with a noiseless electrode, and the output swing with the
buffer driven rail to rail on its load. Each block's transfer is fitted on its own (first stage in over
in, stage 2 o2 over o1, buffer out over o2), and stage 2's pole against the DAC
current measured at the three codes. The compiled model (model/channel.va) is
then run with those parameters, and its upper corner compared with the
transistor channel's own .ac at codes 4, 11 and 25, which no fit reads. The
supply's path is fitted from a second .ac of the blocks at code 11, with the
unit source on vdd in place of the bath's, and compared with the transistor
channel's at 1 kHz and 50 kHz.
Prints fh_error_pct, the model's corner at codes 0 and 31, supply_error_db and
the parameters.
Reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR; writes model.inc there.
The settled operating point is solved once, at code 11, and every transistor
deck's operating point starts from it (SETTLE).
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import decks  # noqa: E402
import settle_op  # noqa: E402
from trim import trim  # noqa: E402

FIT_CODES = (0, 11, 31)
COMPARE_CODES = (4, 11, 25)
NOMINAL_CODE = 11
FIT_TOP = 200e3


class BenchError(decks.DeckError):
    """A run failed or its output cannot be fitted."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
HEAD = """* {title}
.include {header}
.include {netlist}
.param code={code}
"""

# the blocks as the channel wires them, with ib_s2 through a probe; rst high
# for the settled operating point, then low
BLOCKS = """.include {root}/spice/lna.spice
.include {root}/benches/electrode.inc
.include {root}/benches/sampler.inc
.include {quiet}
Vdd vdd 0 dc {{vdd}} ac 0
Vcm vcms 0 {{vdd/2}}
Rcm vcms vcm 1k
xel in bath {electrode}
Vsig bath vcm dc 0 ac 1
.include {root}/benches/trim_pins.inc
.include {root}/benches/clock_track.inc
xlna  vdd 0 in vcm ib_lna o1 rst lna
xs2   vdd 0 o1 vcm ib_s2p o2 rst {stage2}
Vib   ib_s2 ib_s2p dc 0
xbuf  vdd 0 o2 ib_buf out buffer
xbias vdd 0 t4 t3 t2 t1 t0 ib_lna ib_s2 ib_buf bias
xsmp  vdd 0 out vcm trk trkb hold holdb cs sampler
.include {settle}
{state}Vrst  rsts 0 {{settled == 1 ? 0 : vdd}}
Rrst  rsts rst 1k
"""

TRANSFER = """.control
op
let ib_s2 = i(vib)
let idd = -i(vdd)
echo "ib_s2 = $&ib_s2"
echo "idd = $&idd"
ac dec 40 0.1 10meg
wrdata {data} v(in) v(o1) v(o2) v(out) i(vsig)
{supply}.endc
.end
"""

# the unit source moved from the bath to vdd, at the supply points
SUPPLY_FREQUENCIES = (1e3, 50e3)
SUPPLY = """alter @vsig[acmag] = 0
alter @vdd[acmag] = 1
ac dec 40 100 100k
wrdata {data}_supply v(out)
"""

NOISE = """.control
noise v(o1) vsig dec 20 1 1meg
setplot noise1
wrdata {data} inoise_spectrum
.endc
.end
"""

# the buffer's input taken from a source and swept from vdd/2 to each rail
SWING = """.control
dc vbuf {middle} {vdd} 0.05
wrdata {data}_up v(out)
dc vbuf {middle} 0 -0.05
wrdata {data}_down v(out)
.endc
.end
"""

# the transistor channel, as the ac bench has it
CHANNEL = """.include {root}/benches/fixture.inc
{state}.include {root}/benches/clock_track.inc
Vdd vdd 0 {{vdd}}
Vsig bath vcm dc 0 ac 1
.control
ac dec 40 100 10meg
wrdata {data} vdb(out)
.endc
.end
"""

# the transistor channel with the unit source on vdd, as the psrr bench has it
CHANNEL_SUPPLY = """.include {root}/benches/fixture.inc
{state}.include {root}/benches/clock_track.inc
Vdd vdd 0 dc {{vdd}} ac 1
Vsig bath vcm dc 0 ac 0
.control
ac dec 40 100 100k
wrdata {data} v(out)
.endc
.end
"""

# the model in the same surroundings, with and without the sampler; rst low
MODEL = """.include {root}/benches/electrode.inc
.include {params}
Vdd vdd 0 dc {{vdd}} ac 0
Vcm vcms 0 {{vdd/2}}
Rcm vcms vcm 1k
xel in bath electrode
Vsig bath vcm dc 0 ac 1
.include {root}/benches/trim_pins.inc
Rrst rst 0 1k
Nch vdd 0 in vcm out rst t4 t3 t2 t1 t0 channel_model
.control
pre_osdi {osdi}
{analysis}
.endc
.end
"""
# The settled state, solved once at the nominal code in the channel's fixture
# with rst kept high after the fixture's settle solve: every other deck carries
# it (settle_op.settled_params) and solves none of its own. The blocks' decks
# take the same parameters, since their node list is the channel's without its
# instance prefix. wrnodev writes its file name in lower case, so the name
# is given relative to the deck's folder, where ngspice runs.
SETTLE = """.include {root}/benches/fixture.inc
.param rst_dc={{vdd}}
.include {root}/benches/clock_track.inc
Vdd vdd 0 {{vdd}}
Vsig bath vcm dc 0 ac 1
.control
op
wrnodev settled.txt
.endc
.end
"""
MODEL_AC = "ac dec 40 100 10meg\nwrdata {data} vdb(out)"
MODEL_SUPPLY = "alter @vsig[acmag] = 0\nalter @vdd[acmag] = 1\nac dec 40 100 100k\nwrdata {data} v(out)"
MODEL_NOISE = """ac lin 1 1k 1k
let a1k = mag(v(out))
set a1kval = $&a1k
noise v(out) vsig dec 40 100 50k
setplot noise2
let vn = onoise_total / $a1kval
echo "vn = $&vn"
"""
CHANNEL_NOISE = """.include {root}/benches/fixture.inc
{state}.include {root}/benches/clock_track.inc
Vdd vdd 0 {{vdd}}
Vsig bath vcm dc 0 ac 1
.control
""" + MODEL_NOISE + """.endc
.end
"""


class Runner:
    """Writes and runs decks in the bench's folder."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        self.settle = self.folder / "settle_op_blocks.inc"
        self.quiet = self.folder / "electrode_quiet.inc"
        self.state = ""
        self._write_support()
        data, _ = self.run("settled", NOMINAL_CODE, SETTLE)
        try:
            self.state = settle_op.settled_params((ROOT / "benches" / "settle_op.inc").read_text(), data.read_text())
        except (OSError, ValueError) as error:
            raise BenchError(f"no settled state: {error}") from None

    def _write_support(self):
        """The channel's settle solve for the blocks, and a noiseless copy of the electrode."""
        text = (ROOT / "benches" / "settle_op.inc").read_text().replace("v(xdut.", "v(")
        self.settle.write_text("* the channel's settle solve, its instance prefix taken off\n" + text)
        lines = []
        for line in (ROOT / "benches" / "electrode.inc").read_text().splitlines():
            if line.startswith(".subckt electrode "):
                line = line.replace("electrode", "electrode_quiet", 1)
            elif line.startswith("R"):
                line += " noisy=0"
            lines.append(line)
        self.quiet.write_text("\n".join(lines) + "\n")

    def run(self, name, code, body, expect=(), supply=""):
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.txt"
        for old in self.folder.glob(f"{name}.txt*"):
            old.unlink()
        text = HEAD.format(title=f"model bench: {name}", header=self.header, netlist=self.netlist, code=code)
        text += body.format(root=ROOT, data=data, quiet=self.quiet, settle=self.settle, state=self.state,
                            electrode="electrode", stage2="stage2", supply=supply.format(data=data))
        return data, decks.run(deck, text, expect)


def load(path, columns):
    """Rows of a wrdata file, with the expected number of columns."""
    return decks.load(path, columns, least_rows=10)


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
def levenberg(residual, start, steps=200):
    """Least squares of residual(p) over log-parameters, Levenberg-Marquardt."""
    bounds = np.log(1e-3), np.log(1e10)
    p = np.clip(np.log(np.asarray(start, float)), *bounds)
    damping = 1e-3
    error = residual(np.exp(p))
    cost = float(error @ error)
    for _ in range(steps):
        jacobian = np.empty((len(error), len(p)))
        for k in range(len(p)):
            dp = np.zeros_like(p)
            dp[k] = -1e-6 if p[k] + 1e-6 > bounds[1] else 1e-6
            jacobian[:, k] = (residual(np.exp(p + dp)) - error) / dp[k]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            step = np.clip(p + step, *bounds) - p
            trial = residual(np.exp(p + step))
            trial_cost = float(trial @ trial)
            if trial_cost < cost:
                p, error, cost = p + step, trial, trial_cost
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                return np.exp(p), cost
        if np.max(np.abs(step)) < 1e-7:
            break
    return np.exp(p), cost


def complex_log_error(measured, fitted):
    """Log-magnitude and phase differences, both in nepers and radians."""
    ratio = fitted / measured
    return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])


def crossing(frequency, magnitude_db, level, rising):
    """The frequency where the magnitude first crosses level, going up (rising) or down."""
    for index in range(1, len(frequency)):
        below, above = magnitude_db[index - 1], magnitude_db[index]
        if (rising and below < level <= above) or (not rising and below >= level > above):
            share = (level - below) / (above - below)
            return math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
    raise BenchError(f"the response never crosses {level:.2f} dB")


def at(frequency, values, where):
    return values[int(np.argmin(np.abs(np.log(frequency / where))))]


def first_stage(frequency, transfer):
    """g1, fl1, shelf pole and zero, f1 of in to o1: -g1 HP(fl1) (1 + s/wz) / (1 + s/wp) / (1 + s/w1).

    Fitted from 10 Hz to FIT_TOP, four times the upper corner: higher up the
    response departs from this form.
    """
    band = (frequency >= 10) & (frequency <= FIT_TOP)
    f, h = frequency[band], transfer[band]
    db = 20 * np.log10(np.abs(transfer))
    reference = at(frequency, db, 1e3)
    start = [10 ** (reference / 20), crossing(frequency, db, reference - 3, True), 20e3, 30e3,
             crossing(frequency, db, reference - 3, False)]

    def shape(p, f=f):
        g, fl, fp, fz, f1 = p
        s = 1j * f
        return -g * (s / fl) / (1 + s / fl) * (1 + s / fz) / (1 + s / fp) / (1 + s / f1)

    p, _ = levenberg(lambda p: complex_log_error(h, shape(p)), start)
    return dict(g1=p[0], fl1=p[1], shelf_pole=p[2], shelf_zero=p[3], f1=p[4]), shape


def second_stage(frequency, transfer):
    """g2, fl2, f2, fz2 of o1 to o2: -g2 HP(fl2) (1 + s/wz) / (1 + s/w2).

    fl2 is the -3 dB point on the low side; g2, f2 and fz2 are fitted from
    100 Hz to FIT_TOP. Around 10 Hz the stage's gain rises up to 0.8 dB above
    its midband value (seen at tt), which a first-order high-pass leaves out;
    the first stage's corner at 100 Hz lies above it.
    """
    db = 20 * np.log10(np.abs(transfer))
    reference = at(frequency, db, 1e3)
    fl2 = crossing(frequency, db, reference - 3, True)
    band = (frequency >= 100) & (frequency <= FIT_TOP)
    f, h = frequency[band], transfer[band]
    start = [10 ** (reference / 20), crossing(frequency, db, reference - 3, False), 2e6]

    def shape(p):
        g, f2, fz = p
        s = 1j * f
        return -g * (s / fl2) / (1 + s / fl2) * (1 + s / fz) / (1 + s / f2)

    p, _ = levenberg(lambda p: complex_log_error(h, shape(p)), start)
    return dict(g2=p[0], fl2=fl2, f2=p[1], fz2=p[2])


def supply_coupling(frequency, signal, supply):
    """ksup: vdd to out over in to out at 1 kHz, a real number with its sign.

    signal is out over in, supply out over vdd, on the same frequencies. The
    coupling is the first stage's, at its summing node, so the two transfers
    share their shape and their ratio is real; a ratio more than 20 degrees off
    the real axis does not fit that form.
    """
    ratio = at(frequency, supply, SUPPLY_FREQUENCIES[0]) / at(frequency, signal, SUPPLY_FREQUENCIES[0])
    angle = math.degrees(abs(math.atan2(ratio.imag, ratio.real)))
    off_axis = min(angle, 180 - angle)
    if not np.isfinite(ratio) or off_axis > 20:
        raise BenchError(f"the supply's transfer over the signal's is {ratio:.4g}, {off_axis:.0f} degrees "
                         "off the real axis")
    return float(math.copysign(abs(ratio), ratio.real))


def buffer_pole(frequency, transfer):
    db = 20 * np.log10(np.abs(transfer))
    return crossing(frequency, db, at(frequency, db, 1e3) - 3, False)


def noise_density(frequency, density):
    """vn_white (V/sqrt(Hz)) and vn_flicker (V^2 at 1 Hz) of Sv = white^2 + flicker/f, 100 Hz to 50 kHz."""
    band = (frequency >= 100) & (frequency <= 50e3)
    f, power = frequency[band], density[band] ** 2
    basis = np.stack([np.ones_like(f), 1 / f], axis=1) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if white <= 0 or flicker < 0:
        raise BenchError(f"the noise density does not fit white plus 1/f (white {white:.3g}, flicker {flicker:.3g})")
    return math.sqrt(white), flicker


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def measure_blocks(runner):
    """Fitted model parameters from the block runs."""
    blocks = BLOCKS
    fits, currents = {}, {}
    for code in FIT_CODES:
        data, values = runner.run(f"blocks_{code:02d}", code, blocks + TRANSFER, expect=("ib_s2", "idd"),
                                  supply=SUPPLY if code == NOMINAL_CODE else "")
        rows = load(data, 15)
        frequency = rows[:, 0]
        vin, o1, o2, out, isig = (rows[:, 3 * k + 1] + 1j * rows[:, 3 * k + 2] for k in range(5))
        fits[code] = dict(second=second_stage(frequency, o2 / o1))
        currents[code] = values["ib_s2"]
        if code == NOMINAL_CODE:
            first, _ = first_stage(frequency, o1 / vin)
            params = dict(first)
            params["cin"] = float(np.abs(at(frequency, isig / vin, 1e3)) / (2 * math.pi * 1e3))
            params["fb"] = buffer_pole(frequency, out / o2)
            rows = load(Path(f"{data}_supply"), 3)
            supply = np.interp(frequency, rows[:, 0], rows[:, 1]) + 1j * np.interp(frequency, rows[:, 0], rows[:, 2])
            params["ksup"] = supply_coupling(frequency, out / vin, supply)
            params["idd"] = values["idd"]
            params.update({key: fits[code]["second"][key] for key in ("g2", "fl2", "f2", "fz2")})

    # stage 2's pole against the DAC current, as a power; the DAC's units
    codes = np.array(FIT_CODES, float)
    current = np.array([currents[code] for code in FIT_CODES])
    if np.any(current <= 0):
        raise BenchError(f"the DAC current is not positive at every code: {current}")
    slope, intercept = np.polyfit(codes, current, 1)
    params["dac_base"] = intercept / slope
    poles = np.array([fits[code]["second"]["f2"] for code in FIT_CODES])
    params["alpha"], _ = np.polyfit(np.log(current / currents[NOMINAL_CODE]), np.log(poles), 1)
    params["f2"] = float(np.exp(np.polyval(np.polyfit(np.log(current / currents[NOMINAL_CODE]), np.log(poles), 1), 0)))
    params["code_nom"] = NOMINAL_CODE

    # first stage's noise, electrode noiseless
    quiet = blocks.replace("{electrode}", "electrode_quiet")
    data, _ = runner.run("noise_blocks", NOMINAL_CODE, quiet + NOISE)
    rows = load(data, 2)
    params["vn_white"], params["vn_flicker"] = noise_density(rows[:, 0], rows[:, 1])

    # output swing: the buffer on its load, driven rail to rail
    vdd = float(os.environ["SIGNOFF_VDD"])
    swing = blocks.replace("xbuf  vdd 0 o2 ", "Vbuf  driven 0 dc {{vdd/2}}\nxbuf  vdd 0 driven ")
    data, _ = runner.run("swing_blocks", NOMINAL_CODE,
                         swing + SWING.replace("{vdd}", f"{vdd:g}").replace("{middle}", f"{vdd / 2:g}"))
    outputs = np.concatenate([load(Path(f"{data}_{end}"), 2)[:, 1] for end in ("up", "down")])
    params["swing_low"] = float(outputs.min())
    params["swing_high"] = vdd - float(outputs.max())
    return params, currents, fits


def write_params(path, params):
    order = ("cin", "g1", "fl1", "shelf_pole", "shelf_zero", "f1", "g2", "fl2", "f2", "alpha", "fz2",
             "dac_base", "code_nom", "fb", "vn_white", "vn_flicker", "ksup", "swing_low", "swing_high", "idd")
    lines = ["* channel model parameters, fitted by benches/model.py from block runs at one corner",
             ".model channel_model channel"]
    lines += [f"+ {key:<11} = {params[key]:.6g}" for key in order]
    path.write_text("\n".join(lines) + "\n")


def supply_db(path):
    """vdd to out in dB at the supply points, from a wrdata file of v(out)."""
    rows = load(path, 3)
    magnitude = np.hypot(rows[:, 1], rows[:, 2])
    return [20 * math.log10(at(rows[:, 0], magnitude, where)) for where in SUPPLY_FREQUENCIES]


def model_corner(runner, params_file, osdi, code):
    data, _ = runner.run(f"model_{code:02d}", code, MODEL.replace("{params}", str(params_file)).replace(
        "{osdi}", str(osdi)).replace("{analysis}", MODEL_AC))
    rows = load(data, 2)
    return trim.upper_corner(rows[:, 0], rows[:, 1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        osdi = folder / "channel.osdi"
        built = subprocess.run(["openvaf", str(ROOT / "model" / "channel.va"), "-o", str(osdi)],
                               capture_output=True, text=True)
        if built.returncode != 0 or not osdi.is_file():
            raise BenchError(f"openvaf failed: {built.stdout}{built.stderr}")

        params, currents, fits = measure_blocks(runner)
        params_file = folder / "model.inc"
        write_params(params_file, params)

        errors, channel, model = [], {}, {}
        for code in COMPARE_CODES:
            data, _ = runner.run(f"channel_{code:02d}", code, CHANNEL)
            rows = load(data, 2)
            channel[code] = trim.upper_corner(rows[:, 0], rows[:, 1])
            model[code] = model_corner(runner, params_file, osdi, code)
            errors.append(100 * (model[code] / channel[code] - 1))
        ends = {code: model_corner(runner, params_file, osdi, code) for code in (0, 31)}

        _, noise_model = runner.run("model_noise", NOMINAL_CODE, MODEL.replace("{params}", str(params_file)).replace(
            "{osdi}", str(osdi)).replace("{analysis}", MODEL_NOISE), expect=("vn",))
        _, noise_channel = runner.run("channel_noise", NOMINAL_CODE, CHANNEL_NOISE, expect=("vn",))

        data, _ = runner.run("channel_supply", NOMINAL_CODE, CHANNEL_SUPPLY)
        supply_channel = supply_db(data)
        data, _ = runner.run("model_supply", NOMINAL_CODE, MODEL.replace("{params}", str(params_file)).replace(
            "{osdi}", str(osdi)).replace("{analysis}", MODEL_SUPPLY))
        supply_model = supply_db(data)
    except KeyError as error:
        print(f"error: {error} is not set", file=sys.stderr)
        return 1
    except (decks.DeckError, trim.TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    worst = max(errors, key=abs)
    print(f"fh_error_pct = {abs(worst):.4g}")
    for code in COMPARE_CODES:
        print(f"fh_khz_code{code} = {channel[code] / 1e3:.5g}")
        print(f"fh_model_khz_code{code} = {model[code] / 1e3:.5g}")
    print(f"fh_model_khz_code0 = {ends[0] / 1e3:.5g}")
    print(f"fh_model_khz_code31 = {ends[31] / 1e3:.5g}")
    print(f"vn_model_uvrms = {noise_model['vn'] * 1e6:.4g}")
    print(f"vn_uvrms = {noise_channel['vn'] * 1e6:.4g}")
    print(f"supply_error_db = {max(abs(m - c) for m, c in zip(supply_model, supply_channel)):.3g}")
    for where, channel_db, model_db in zip(SUPPLY_FREQUENCIES, supply_channel, supply_model):
        print(f"supply_db_{where / 1e3:g}k = {channel_db:.4g}")
        print(f"supply_model_db_{where / 1e3:g}k = {model_db:.4g}")
    print(f"g1 = {params['g1']:.5g}")
    print(f"fl1_hz = {params['fl1']:.4g}")
    print(f"shelf_pole_khz = {params['shelf_pole'] / 1e3:.4g}")
    print(f"shelf_zero_khz = {params['shelf_zero'] / 1e3:.4g}")
    print(f"f1_khz = {params['f1'] / 1e3:.4g}")
    print(f"g2 = {params['g2']:.5g}")
    print(f"fl2_hz = {params['fl2']:.4g}")
    print(f"f2_khz = {params['f2'] / 1e3:.5g}")
    print(f"alpha = {params['alpha']:.4g}")
    print(f"fz2_khz = {params['fz2'] / 1e3:.4g}")
    print(f"dac_base = {params['dac_base']:.4g}")
    print(f"fb_mhz = {params['fb'] / 1e6:.4g}")
    print(f"cin_pf = {params['cin'] * 1e12:.4g}")
    print(f"vn_white_nv = {params['vn_white'] * 1e9:.4g}")
    print(f"vn_flicker_1hz_nv = {math.sqrt(params['vn_flicker']) * 1e9:.4g}")
    print(f"ksup = {params['ksup']:.4g}")
    print(f"swing_low_v = {params['swing_low']:.4g}")
    print(f"swing_high_v = {params['swing_high']:.4g}")
    print(f"idd_ua = {params['idd'] * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
