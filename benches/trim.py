"""Trim bench: each mismatch sample's threshold at every code, then the binary search."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.fixture import MEASURE_CINJ, write_fixture
from gamutpixel.charge import read_capacitance, step_electrons
from gamutpixel.errors import MeasurementError
from gamutpixel.trim import CODES, outside_span, search
from gamutpixel.waveform import read_wrdata

TARGET = 900.0
MID_CODE = 7
INJECT_AT = 1e-6
STAIRCASE_AT = 4e-6
CODE_TIME = 1e-6
EDGE = 5e-9
RAMP_START = STAIRCASE_AT + (CODES + 1) * CODE_TIME
RAMP_TIME = 40e-6
RAMP_TOP = 2.2e-9
MAX_STEP = 20e-9

CIRCUIT = """gamutpixel trim thresholds
.include {header}
.include {netlist}
.include {fixture}

.param cinj={{cap_carea*3.6*3.6 + 40e-18*4*3.6}}
.param step={{1000*1.602e-19/cinj}}

vdd vdd 0 {{vdd}}
xdut vdd inj_source range_level trim0_level trim1_level trim2_level trim3_level hit_buffered dut

* fine range; the code follows the voltage of vcode: 15 while a 1 ke hit gives the
* pulse height, then 0 to 15 in steps of one microsecond, then 15 again
vrange range_level 0 0
vcode code 0 pwl(0 15 {staircase} {end} 15)
btrim0 trim0_level 0 v = {{vdd}}*(floor(v(code)+0.5) - 2*floor((floor(v(code)+0.5))/2))
btrim1 trim1_level 0 v = {{vdd}}*(floor((floor(v(code)+0.5))/2) - 2*floor((floor(v(code)+0.5))/4))
btrim2 trim2_level 0 v = {{vdd}}*(floor((floor(v(code)+0.5))/4) - 2*floor((floor(v(code)+0.5))/8))
btrim3 trim3_level 0 v = {{vdd}}*(floor((floor(v(code)+0.5))/8) - 2*floor((floor(v(code)+0.5))/16))
vinj inj_source 0 dc 0 ac 1 pwl(0 0 {inject} 0 {inject_end} {{step}})

* after the staircase, a slow current into in, taken up by the Krummenacher pair like
* leakage, lowers sfo through thr until hit rises
iramp 0 xdut.in dc 0 pwl(0 0 {ramp_start} 0 {ramp_end} {ramp_top})

"""

CONTROL = """{measure_cinj}
* one transient for the pulse height, the levels at every code and the trip
save v(xdut.xchannel.sfo) v(xdut.xchannel.thr) v(xdut.hit) v(xdut.inj) v(xdut.in) v(code)
tran 10n {ramp_end}{max_step}
wrdata trim.txt v(xdut.xchannel.sfo) v(xdut.xchannel.thr) v(xdut.hit) v(xdut.inj) v(xdut.in) v(code)
quit 0
.endc
.end
"""

# Solve the operating point near room temperature first and start the main run from it,
# because at 0 C gmin and source stepping fail for some mismatch samples from the
# fixture's starts, and a dc sweep of temperature fell back to the transient op midway.
# A sample whose start fails at one temperature is tried at the next; where the hop to
# the corner fails, the start walks there in steps of WALK_STEP, each from the last.
START_TEMPS = (27, 35, 10, 50)
WALK_STEP = 10

# A few samples find no Newton solution at exactly 0 C, from any start, while one at
# 0.1 C converges; the transient fallback then lands in a state with the bias off. Such
# a sample runs NUDGE inside the temperature range, and the bench says so.
NUDGE = 0.1
START = """.option method=gear reltol=1e-4
.control
set num_threads=1
option temp={temp}
op
wrnodev start.txt
quit 0
.endc
.end
"""


def staircase():
    points = []
    for code in range(CODES):
        begin = STAIRCASE_AT + code * CODE_TIME
        points.append(f"{begin:.9g} {15 if code == 0 else code - 1} {begin + EDGE:.9g} {code}")
    return " ".join(points)


def level(t, trace, at):
    return float(np.interp(at, t, trace))


def trip_offset(t, sfo, thr, hit, vdd):
    ramp = t >= RAMP_START
    if hit[ramp][0] > vdd / 2:
        raise MeasurementError("hit is high at the top code before the ramp")
    high = np.nonzero(ramp & (hit > vdd / 2))[0]
    if high.size == 0:
        raise MeasurementError(f"no trip with up to {RAMP_TOP * 1e9:.2f} nA into in")
    first = high[0]
    return float(sfo[first] - thr[first])


def simulate(run, name, fallback=False):
    with open(run / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}, see {run / (name + '.log')}")
    log = (run / f"{name}.log").read_text()
    if "simulation(s) aborted" in log or "Timestep too small" in log:
        raise MeasurementError(f"the {name} run stopped early, see {run / (name + '.log')}")
    if "Transient op started" in log and not fallback:
        raise MeasurementError(f"an operating point converged only by the transient fallback, see {run / (name + '.log')}")


def start_nodesets(path):
    """Nodesets from the node voltages that wrnodev wrote."""
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if not line.startswith(".ic "):
            continue
        node, _, value = line[4:].partition(" = ")
        if not node.startswith("v(") or not value:
            raise MeasurementError(f"unread line in {path}: {line}")
        lines.append(f".nodeset {node}={float(value):.6g}")
    if len(lines) < 10:
        raise MeasurementError(f"{path} holds {len(lines)} node voltages")
    return "\n".join(lines)


def walk(begin, end):
    """Temperatures from begin to end in steps of at most WALK_STEP, end included."""
    count = max(1, int(np.ceil(abs(end - begin) / WALK_STEP)))
    return [begin + (end - begin) * (index + 1) / count for index in range(count)]


def solve_start(run, circuit, nodesets, temp, fallback=False):
    """Operating point at temp, from the given nodesets, as nodesets."""
    (run / "start.sp").write_text(circuit + nodesets + "\n" + START.format(temp=temp))
    simulate(run, "start", fallback)
    return start_nodesets(run / "start.txt")


def check_start(run, circuit, start, temp=None):
    """The operating point at the corner, or at temp, from the start, without the transient fallback."""
    setting = "" if temp is None else f"option temp={temp:g}\n"
    check = f".option method=gear reltol=1e-4\n.control\nset num_threads=1\n{setting}op\nquit 0\n.endc\n.end\n"
    (run / "check.sp").write_text(circuit + start + "\n" + check)
    simulate(run, "check")


def find_start(run, circuit, temp, nudged=False):
    """Nodesets from which the operating point at temp converges."""
    setting = temp if nudged else None
    for start_temp in sorted(START_TEMPS, key=lambda value: (abs(value - 27) > 0, abs(value - temp))):
        print(f"trim: operating point at {start_temp} C as the start")
        try:
            start = solve_start(run, circuit, "", start_temp)
        except MeasurementError as error:
            print(f"trim: no start at {start_temp} C: {error}")
            continue
        try:
            check_start(run, circuit, start, setting)
            return start
        except MeasurementError as error:
            print(f"trim: no hop from {start_temp} C: {error}")
        try:
            # the walk's steps are starts alone and may take the transient fallback,
            # because the check below must still converge without it
            for step_temp in walk(start_temp, temp):
                print(f"trim: walk to {step_temp:g} C")
                start = solve_start(run, circuit, start, step_temp, fallback=True)
            check_start(run, circuit, start, setting)
            return start
        except MeasurementError as error:
            print(f"trim: no walk from {start_temp} C: {error}")
    raise MeasurementError(f"no start from {START_TEMPS} C gave the operating point at {temp:g} C")


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    root = Path.cwd()

    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (run / ".spiceinit").write_text(spiceinit.read_text())
    fixture = write_fixture(run, root, os.environ["SIGNOFF_NETLIST"])
    circuit = CIRCUIT.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], fixture=fixture,
                             staircase=staircase(), end=RAMP_START - CODE_TIME,
                             inject=INJECT_AT, inject_end=INJECT_AT + EDGE, ramp_start=RAMP_START,
                             ramp_end=RAMP_START + RAMP_TIME, ramp_top=RAMP_TOP)

    # start from an operating point nearer room temperature, and keep the first start
    # from which the corner's own operating point converges
    temp = float(os.environ["SIGNOFF_TEMP"])
    measure_cinj = MEASURE_CINJ
    try:
        start = find_start(run, circuit, temp)
    except MeasurementError as error:
        nudged = temp + NUDGE if temp <= 27 else temp - NUDGE
        print(f"trim: {error}; the run goes to {nudged:g} C")
        start = find_start(run, circuit, nudged, nudged=True)
        measure_cinj = MEASURE_CINJ.replace(".control\n", f".control\noption temp={nudged:g}\n", 1)
        print(f"run_temp_c = {nudged:g}")

    # run the deck
    print("trim: pulse height, levels at 16 codes and the trip point in one transient")
    control = CONTROL.format(measure_cinj=measure_cinj, ramp_end=RAMP_START + RAMP_TIME, max_step="")
    (run / "trim.sp").write_text(circuit + start + "\n" + control)
    try:
        simulate(run, "trim")
    except MeasurementError as error:
        # Run it once more with a step of at most MAX_STEP, because a few samples stall
        # on a DAC resistor node when gear takes long steps through the ramp.
        print(f"trim: {error}; again with steps of at most {MAX_STEP * 1e9:g} ns")
        control = CONTROL.format(measure_cinj=measure_cinj, ramp_end=RAMP_START + RAMP_TIME, max_step=f" 0 {MAX_STEP}")
        (run / "trim.sp").write_text(circuit + start + "\n" + control)
        simulate(run, "trim")
    wave = read_wrdata(run / "trim.txt")
    t = wave["time"]
    sfo = wave["v(xdut.xchannel.sfo)"]
    thr = wave["v(xdut.xchannel.thr)"]
    hit = wave["v(xdut.hit)"]

    # pulse height per electron
    cinj = read_capacitance(run / "cinj.txt")
    charge = step_electrons(cinj, t, wave["v(xdut.inj)"], wave["v(xdut.in)"], INJECT_AT - 1e-8, STAIRCASE_AT - 1e-8)
    window = (t >= INJECT_AT) & (t < STAIRCASE_AT)
    gain = (level(t, sfo, INJECT_AT - 1e-8) - np.min(sfo[window])) / charge

    # thresholds in electrons from the levels at the end of each code
    offset = trip_offset(t, sfo, thr, hit, vdd)
    ends = [STAIRCASE_AT + (code + 0.95) * CODE_TIME for code in range(CODES)]
    depth = np.array([level(t, sfo, at) - level(t, thr, at) for at in ends]) - offset
    thresholds = depth / gain
    firing = sum(level(t, hit, at) > vdd / 2 for at in ends)
    for code, electrons in enumerate(thresholds):
        print(f"code {code:2d}: {electrons:7.1f} e")

    # search as the trim logic does
    lsb = (thresholds[-1] - thresholds[0]) / (CODES - 1)
    code = search(thresholds, TARGET, lsb)
    print(f"trip offset {1e3 * offset:.2f} mV, {1e6 * gain:.3f} uV/e, LSB {lsb:.1f} e")
    print(f"codes that fire at rest: {firing}")
    print(f"charge {charge:.1f} e for the pulse height")
    print(f"code = {code}")
    print(f"threshold_before_e = {thresholds[MID_CODE]:.1f}")
    print(f"threshold_after_e = {thresholds[code]:.1f}")
    print(f"outside_span = {int(outside_span(thresholds, TARGET))}")
    print(f"lsb_e = {lsb:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
