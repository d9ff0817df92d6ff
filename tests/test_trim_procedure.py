# ----------------------------------------------------------------------------
# test_trim_procedure.py: the trim command on recorded and live sweeps
# ----------------------------------------------------------------------------
import importlib.util
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
sys.path.insert(0, str(ROOT))
from trim import __main__ as command  # noqa: E402
from trim import plan, procedure, tester, trim  # noqa: E402

spec = importlib.util.spec_from_file_location("trim_cases", CASES / "write.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def run(folder, records):
    """python3 -m trim on one folder of recorded sweeps: (exit status, stderr)."""
    done = subprocess.run([sys.executable, "-m", "trim", "--replay", str(folder), "--records", str(records)],
                          cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stderr


def exact_corner(part, code):
    """The -3 dB point of a case's formula against its 1 kHz gain, by bisection."""
    pole = cases.corner(part, code)
    level = cases.gain_db(plan.REFERENCE_HZ, pole) - 3
    low, high = 2e3, 1e7
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if cases.gain_db(middle, pole) > level else (low, middle)
    return low


def nearest_code(part):
    return min(range(trim.CODES), key=lambda code: abs(math.log(exact_corner(part, code) / trim.TARGET_HZ)))


# recorded cases

def test_cases_are_what_the_writer_writes(tmp_path):
    cases.write_all(tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("code_*.txt"))
    recorded = sorted(path.relative_to(CASES) for path in CASES.rglob("code_*.txt")
                      if not path.parts[-2].startswith("sim_"))
    assert written == recorded
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


@pytest.mark.parametrize("part", ["typical", "fast", "slow"])
def test_known_part_gets_the_nearest_code(part, tmp_path):
    status, errors = run(CASES / part, tmp_path)
    assert status == 0, errors
    record = json.loads((tmp_path / f"{part}.json").read_text())
    assert record["part"] == part
    assert record["code"] == nearest_code(part)
    assert record["bits_t4_t0"] == list(trim.bits(record["code"]))
    assert record["corner_hz"] == pytest.approx(exact_corner(part, record["code"]), rel=3e-3)
    assert record["untrimmed_code"] == 11
    assert record["untrimmed_corner_hz"] == pytest.approx(exact_corner(part, 11), rel=3e-3)
    assert record["conditions"] == {"temp_c": 27.0, "vdd_v": 3.3}
    measured = sorted(sweep["code"] for sweep in record["sweeps"])
    assert measured == sorted(int(path.stem[5:]) for path in (CASES / part).glob("code_*.txt"))
    for sweep in record["sweeps"]:
        assert sweep["frequency_hz"] == pytest.approx(list(plan.FREQUENCIES_HZ), rel=1e-9)
        # 0.6 %: the plan has no point at 100 kHz
        assert sweep["corner_hz"] == pytest.approx(exact_corner(part, sweep["code"]), rel=6e-3)


def test_fast_and_slow_parts_move_the_code_apart(tmp_path):
    codes = {}
    for part in ("slow", "fast", "typical"):
        assert run(CASES / part, tmp_path)[0] == 0
        codes[part] = json.loads((tmp_path / f"{part}.json").read_text())["code"]
    assert codes["fast"] < codes["typical"] == 11 < codes["slow"]


@pytest.mark.parametrize("part, message", [
    ("double", "outside the trim range 6.5"),
    ("half", "below 19952.6 Hz"),
    ("reversed", "reversed trim"),
    ("missing", "no sweep of code 0 was recorded"),
    ("truncated", "12 of the plan's 19 points"),
    ("unsorted", "out of order"),
    ("not_a_number", "line 15: '44668.35922 nan' is not two finite numbers"),
    ("flat", "never falls 3 dB"),
    ("latched", "-48 dB, outside 59.5 to 60.5 dB"),
    ("hot", "measured at 70 C"),
])
def test_failed_trim_writes_no_record(part, message, tmp_path):
    records = tmp_path / "records"
    status, errors = run(CASES / part, records)
    assert status == 1
    assert "no record written" in errors and message in errors, errors
    assert not records.exists() or not any(records.iterdir())


def test_record_is_never_overwritten(tmp_path):
    assert run(CASES / "typical", tmp_path)[0] == 0
    first = (tmp_path / "typical.json").read_text()
    status, errors = run(CASES / "typical", tmp_path)
    assert status == 1 and "exists already" in errors
    assert (tmp_path / "typical.json").read_text() == first
    assert [path.name for path in tmp_path.iterdir()] == ["typical.json"]


def test_replay_of_a_missing_folder_fails(tmp_path):
    status, errors = run(tmp_path / "nothing", tmp_path / "records")
    assert status == 1 and "not a folder" in errors
    assert not (tmp_path / "records").exists()


def test_replay_checks_the_part_id(tmp_path):
    arguments = ["--replay", str(CASES / "typical"), "--part", "P0002", "--records", str(tmp_path)]
    assert command.main(arguments) == 1
    assert not any(tmp_path.iterdir())


# recorded format

def write_lines(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


HEADER = ["# part = P1", "# code = 3", "# temp_c = 27", "# vdd_v = 3.3"]


def test_read_sweep_round_trip(tmp_path):
    path = tmp_path / "code_03.txt"
    tester.write_sweep(path, "P1", 3, 27.0, 3.3, [1e3, 2e4], [59.9, 59.5])
    header, frequency, gain_db = tester.read_sweep(path)
    assert header == {"part": "P1", "code": 3, "temp_c": 27.0, "vdd_v": 3.3}
    assert (frequency, gain_db) == ([1e3, 2e4], [59.9, 59.5])


@pytest.mark.parametrize("lines, message", [
    (HEADER + ["1000 59.9 1"], "expected a frequency and a gain"),
    (HEADER + ["1000"], "expected a frequency and a gain"),
    (HEADER + ["1000 sixty"], "expected a frequency and a gain"),
    (HEADER + ["1000 inf"], "not two finite numbers"),
    (HEADER[1:] + ["1000 59.9"], "no part in its header"),
    (HEADER[:1] + ["# code = three"] + HEADER[2:] + ["1000 59.9"], "not a number"),
])
def test_garbled_sweep_fails(lines, message, tmp_path):
    write_lines(tmp_path / "code_03.txt", lines)
    with pytest.raises(trim.TrimError, match=message):
        tester.read_sweep(tmp_path / "code_03.txt")


def test_replay_refuses_a_file_of_another_code(tmp_path):
    write_lines(tmp_path / "code_04.txt", HEADER + ["1000 59.9"])
    replay = tester.ReplayTester(tmp_path)
    replay.set_trim(trim.bits(4))
    with pytest.raises(trim.TrimError, match="holds code 3"):
        replay.measure_gain(plan.FREQUENCIES_HZ)


def test_replay_refuses_two_parts(tmp_path):
    write_lines(tmp_path / "code_03.txt", HEADER + ["1000 59.9"])
    write_lines(tmp_path / "code_04.txt", ["# part = P2", "# code = 4"] + HEADER[2:] + ["1000 59.9"])
    with pytest.raises(trim.TrimError, match="more than one part"):
        tester.ReplayTester(tmp_path)


def test_code_of_bits():
    assert [tester.code_of(trim.bits(code)) for code in (0, 11, 16, 31)] == [0, 11, 16, 31]
    assert tester.code_of((1, 0, 0, 0, 0)) == 16 and tester.code_of((0, 0, 0, 0, 1)) == 1
    with pytest.raises(trim.TrimError):
        tester.code_of((0, 1, 2, 0, 0))


# sweep plan

def test_plan_points():
    points = plan.FREQUENCIES_HZ
    assert points[0] == plan.REFERENCE_HZ == 1e3
    assert list(points) == sorted(points) and len(points) == 19
    assert points[1] == pytest.approx(19952.6, rel=1e-5) and points[-1] == pytest.approx(158489, rel=1e-5)
    assert all(abs(one / 100e3 - 1) > 0.05 for one in points)
    ratios = [later / earlier for earlier, later in zip(points[1:], points[2:])]
    assert min(ratios) == pytest.approx(10 ** 0.05) and max(ratios) == pytest.approx(10 ** 0.1)


def ngspice_decade_grid(start, stop, per_decade):
    """ngspice's .ac dec points: as many as the decades allow, spread evenly from start to stop."""
    count = math.floor(math.log10(stop / start) * per_decade) + 1
    ratio = (stop / start) ** (1 / (count - 1))
    return [start * ratio ** step for step in range(count)]


def test_plan_points_are_picked_from_the_simulated_grid():
    """The trim bench's .ac holds every point of the plan."""
    from trim import bench
    start, stop = (float(field) for field in bench.SWEEP.split()[3:5])
    grid = ngspice_decade_grid(start, stop, plan.POINTS_PER_DECADE)
    assert len(grid) == 45
    frequency, gain_db = plan.pick(grid, [-float(step) for step in range(45)])
    assert frequency == pytest.approx(list(plan.FREQUENCIES_HZ), rel=2e-9)
    assert gain_db == [-0.0] + [-float(step) for step in range(26, 45) if step != 40]
    with pytest.raises(trim.TrimError, match="no point at the plan's 158489"):
        plan.pick(grid[:44], list(range(44)))
    with pytest.raises(trim.TrimError, match="no point at the plan's 19952"):
        plan.pick(ngspice_decade_grid(start, stop * 1.01, plan.POINTS_PER_DECADE), list(range(45)))


@pytest.mark.parametrize("change, message", [
    (lambda points: points[:-1], "18 of the plan's 19"),
    (lambda points: points[:3] + [points[4], points[3]] + points[5:], "out of order"),
    (lambda points: points[:3] + [points[3] * 1.01] + points[4:], "point 4 of the sweep is at"),
    (lambda points: points[:3] + [math.nan] + points[4:], "not a finite number"),
])
def test_plan_refuses_other_points(change, message):
    with pytest.raises(trim.TrimError, match=message):
        plan.check_points(change(list(plan.FREQUENCIES_HZ)))


# live tester

class FormulaTester:
    """A live tester on the typical case's formula, its pins wired as given."""

    order = (0, 1, 2, 3, 4)
    part = "typical"

    def __init__(self):
        self.code, self.waits, self.codes = None, [], []

    def conditions(self):
        return 27.2, 3.301

    def set_trim(self, bits):
        self.code = sum(bits[index] << (4 - position) for position, index in enumerate(self.order))
        self.codes.append(self.code)

    def wait(self, seconds):
        self.waits.append(seconds)

    def measure_gain(self, frequencies):
        return list(frequencies), [cases.gain_db(one, cases.corner(self.part, self.code)) for one in frequencies]


class ReversedPinsTester(FormulaTester):
    """t4 and t0 swapped, and t3 and t1, at the tester."""

    order = (4, 3, 2, 1, 0)


class DoubleTester(FormulaTester):
    part = "double"


def test_live_tester_record_and_waits():
    live = FormulaTester()
    record = procedure.trim_part(live, "P0001")
    assert record["code"] == nearest_code("typical") == 11
    assert live.waits == [plan.CODE_CHANGE_WAIT_S] * len(record["sweeps"])
    assert live.codes[-1] == record["code"]
    assert [sweep["temp_c"] for sweep in record["sweeps"]] == [27.2] * len(record["sweeps"])


def test_live_tester_from_the_command(tmp_path):
    arguments = ["--tester", "test_trim_procedure:FormulaTester", "--part", "P0001", "--records", str(tmp_path)]
    assert command.main(arguments) == 0
    assert json.loads((tmp_path / "P0001.json").read_text())["code"] == 11


def test_live_tester_needs_a_part_and_a_class(tmp_path):
    assert command.main(["--tester", "test_trim_procedure:FormulaTester", "--records", str(tmp_path)]) == 1
    assert command.main(["--tester", "test_trim_procedure:NoSuchTester", "--part", "P1",
                         "--records", str(tmp_path)]) == 1
    assert not any(tmp_path.iterdir())


def test_reversed_pins_fail():
    with pytest.raises(trim.TrimError, match="reversed|monotonic"):
        procedure.trim_part(ReversedPinsTester(), "P0001")


def test_corner_off_by_two_fails():
    with pytest.raises(trim.TrimError, match="outside the trim range"):
        procedure.trim_part(DoubleTester(), "P0001")


@pytest.mark.parametrize("part", ["", "../P1", "P 1", None])
def test_bad_part_id_fails(part):
    with pytest.raises(trim.TrimError, match="part id"):
        procedure.trim_part(FormulaTester(), part)


# the search's final pick, both ways round

def step_part(corners):
    """A part with these corners at codes 0 to 31, the power law elsewhere never asked for."""
    return lambda code: (list(plan.FREQUENCIES_HZ), [cases.gain_db(one, corners[code]) for one in plan.FREQUENCIES_HZ])


@pytest.mark.parametrize("below, above, nearest", [(48.6e3, 50.6e3, 16), (49.4e3, 51.4e3, 15)])
def test_search_picks_the_nearer_end_of_the_last_bracket(below, above, nearest):
    corners = [30e3 + 600 * code for code in range(32)]
    corners[15], corners[16] = below, above
    for code in range(17, 32):
        corners[code] = max(corners[code], above + 400 * (code - 16))
    code, measured = trim.search(step_part(corners))
    assert code == nearest
    assert {15, 16} <= set(measured)


# simulated tester

def test_simulated_part_is_named_by_its_process_corner(tmp_path):
    from trim import bench
    header = tmp_path / "header.spice"
    header.write_text("* run at ss, 3.0 V, 0 C\n.lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
                      ".lib /kit/cornerRES.lib res_wcs\n.lib /kit/cornerCAP.lib cap_wcs\n.temp 0\n")
    assert bench.process_corner(header) == "sim_mos_ss_res_wcs_cap_wcs"
    header.write_text(".lib /kit/cornerMOShv.lib mos_ss\n")
    with pytest.raises(trim.TrimError, match="corner libraries"):
        bench.process_corner(header)


def test_simulated_tester_measures_the_plan_only():
    from trim import bench
    simulated = bench.SimulatedTester(simulator=None)
    simulated.set_trim(trim.bits(11))
    assert simulated.code == 11 and simulated.conditions() == (27.0, 3.3)
    with pytest.raises(trim.TrimError, match="plan's points only"):
        simulated.measure_gain(plan.FREQUENCIES_HZ[:-1])


def test_replay_of_the_trim_bench_at_tt(tmp_path):
    """The trim bench's own sweeps at tt, 27 C and 3.3 V (signoff sim signoff/channel.toml trim --corner tt)
    give its code and corner again."""
    part = "sim_mos_tt_res_typ_cap_typ"
    status, errors = run(CASES / part, tmp_path)
    assert status == 0, errors
    record = json.loads((tmp_path / f"{part}.json").read_text())
    assert record["code"] == 11
    assert record["corner_hz"] == pytest.approx(49915, abs=1)
    assert [sweep["code"] for sweep in record["sweeps"]] == [31, 0, 15, 11, 12]


# power-up wait

def deck_params(path):
    """The .param values of a deck, in seconds, from its SPICE suffixes u and m."""
    scale = {"u": 1e-6, "m": 1e-3, "": 1.0}
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith(".param "):
            for name, number, suffix in re.findall(r"(\w+)=([0-9.]+(?:e-?[0-9]+)?)([um]?)\b", line):
                values[name] = float(number) * scale[suffix]
    return values


def test_power_up_wait_holds_its_margin_over_the_settle_bench():
    params = deck_params(ROOT / "benches" / "settle_power.sp")
    assert math.isclose(params["thold"], plan.POWER_UP_SETTLE_S)
    assert plan.POWER_UP_WAIT_S >= 3 * plan.POWER_UP_SETTLED_S
    # the bench watched the output for longer than the wait
    assert params["tstop"] > plan.POWER_UP_WAIT_S


def test_deck_params_reads_suffixes_and_misses_nothing(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* x\n.param vdd=3.3 tramp=10u thold=100u tstop=1.01\n.param t2=5m\n")
    assert deck_params(deck) == pytest.approx({"vdd": 3.3, "tramp": 10e-6, "thold": 100e-6, "tstop": 1.01, "t2": 5e-3})
    deck.write_text("* no parameters\n")
    with pytest.raises(KeyError):
        deck_params(deck)["thold"]
