"""Model bench: block runs, the channel model and one transistor hit."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.trim import START, START_TEMPS, start_nodesets
from benches.fixture import MEASURE_CINJ, write_fixture
from gamutpixel import model
from gamutpixel.charge import read_capacitance, step_electrons
from gamutpixel.errors import MeasurementError
from gamutpixel.rawfile import read_ascii_raw
from gamutpixel.tot import single_pulse
from gamutpixel.waveform import read_wrdata

# staircase of the charge run, in electrons after each step
STAIRCASE = [1000, 1500, 2000, 2500, 3000, 3500, 4000, 5000, 6000, 7000, 8000, 9000, 10000,
             12000, 14000, 16000, 18000, 20000, 25000, 30000, 35000, 40000, 50000, 60000,
             70000, 80000, 90000, 100000]
FIRST_STEP_AT = 1e-6
FIRST_STEP_TIME = 1.5e-6
STEP_TIME = 0.4e-6
EDGE = 5e-9
DRIFT_WINDOW = 0.1e-6

# comparator steps, mV beyond its trip points, and their spacing
OVERDRIVES_MV = [3, 6, 12, 25, 50, 150]
STEP_SPACING = 1.5e-6
RAMP_RATE = 1e3
RAMP_TOP = 0.014
RAMP_BOTTOM = -0.004

# Krummenacher rest search and ramp of sfo below bl
REST_SPAN = 0.05
REST_STEP = 0.5e-3
RAMP_DEPTH = 0.3
RAMP_AT = 0.2e-6
RAMP_TIME = 2e-6
RAMP_AFTER = 0.3e-6
FIT_STEP = 5e-9
KRUM_STEP = 0.12
KRUM_STEP_TIME = 4e-6

# channel hit
HIT_AT = 1e-6
HIT_CHARGE = 10000
HIT_STOP = 6e-6
WALK_CHARGES = np.geomspace(1500, 100000, 48)
JITTER_CHARGE = 1500

# model pulses replayed on the comparator block, and their spacing
REPLAY_CHARGES = {"fine": [1500, 3000, 10000, 25000], "coarse": [1500, 2000, 3000, 10000, 100000]}
REPLAY_GAP = 1e-6
REPLAY_TAIL = 0.5e-6
REPLAY_VOLTS = 0.2e-3
REPLAY_TIME = 50e-9
LONGEST_REPLAY = 8e-6

CINJ = ".param cinj={cap_carea*3.6*3.6 + 40e-18*4*3.6}\n.param unit={1.602e-19/cinj}"

CHARGE_DECK = """gamutpixel model: charge on the feedback against the output swing
.include {header}
.include {opened}
.include {fixture}
.param ileak={ileak}
{cinj}

vdd vdd 0 {{vdd}}
xdut vdd inj_source range_level trim0_level trim1_level trim2_level trim3_level hit_buffered dut

* staircase of charges; the first step stands alone long enough for the step response
vinj inj_source 0 dc 0 ac 1 pwl({staircase})
vrange range_level 0 0
vtrim0 trim0_level 0 {{vdd}}
vtrim1 trim1_level 0 {{vdd}}
vtrim2 trim2_level 0 {{vdd}}
vtrim3 trim3_level 0 0

{measure_cinj}
save v(xdut.xchannel.out) v(xdut.xchannel.sfo) v(xdut.inj) v(xdut.in)
tran 4n {stop}
wrdata charge.txt v(xdut.xchannel.out) v(xdut.xchannel.sfo) v(xdut.inj) v(xdut.in)
quit 0
.endc
.end
"""

BLOCKS_DECK = """gamutpixel model: threshold, Krummenacher and comparator blocks
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}

* bias, threshold and Krummenacher; in sits at the amplifier's input level
iref iref 0 0.5u
xbias iref vbp vcasp vcasn vref vknee ib_csa ib_fol ib_krum ib_comp ib_tdac vdd 0 bias
rcsa ib_csa 0 1meg
rfol ib_fol 0 1meg
xtdac vref bl thr ib_tdac range trim0 trim1 trim2 trim3 vdd 0 tdac
xkrum in drive bl ib_krum range vdd 0 krum
vin in 0 {in_level}
vrange range 0 0
vtrim0 trim0 0 {{vdd}}
vtrim1 trim1 0 {{vdd}}
vtrim2 trim2 0 {{vdd}}
vtrim3 trim3 0 0

* sfo follows bl plus the sweep; the comparator sees it through the follower's 1/gm
edrive shifted 0 bl 0 1
vdelta drive shifted dc 0 pwl(0 0 1u 0)
rsrc drive sfo 80k
cw_sfo sfo 0 5f
xcomp sfo thr hit ib_comp vdd 0 comp
xload hit_b hit vdd 0 sg13g2_inv_1

* the fixture's starts, so the bias and the DAC reach their operating point at every corner
{nodesets}
.nodeset v(bl)=0.4 v(thr)=0.38 v(vref)=0.7 v(vknee)=0.46 v(xkrum.hold)=0.86
.nodeset v(hit)=0 v(xcomp.hitb)={vdd_value} v(xcomp.out)=0

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* threshold depth below bl at the mid code, in each range
op
let depth_fine = v(bl) - v(thr)
echo "depth_fine = $&depth_fine"
alter vrange dc={vdd_value}
op
let depth_coarse = v(bl) - v(thr)
echo "depth_coarse = $&depth_coarse"
alter vrange dc=0

* Krummenacher in each range: the rest where it takes up the leakage, then sfo
* down and back up from there, and a step that shows the hold node's drift
{krum_fine}
alter vrange dc={vdd_value}
{krum_coarse}
alter vrange dc=0
alter vdelta dc=0
alter @vdelta[pwl] = [ 0 0 1u 0 ]
delete all

* comparator: a slow ramp through both trip points, from the rest depth
op
let depth = v(bl) - v(thr)
set depth_text = "$&depth"
let top = {ramp_top} - depth
let bottom = {ramp_bottom} - depth
let ramp = ({ramp_top} - {ramp_bottom}) / {ramp_rate}
let t1 = 1u
let t2 = t1 + 10n
let t3 = t2 + ramp
let t4 = t3 + ramp
let t5 = t4 + 10n
let t6 = t5 + 1u
alter @vdelta[pwl] = [ 0 0 $&t1 0 $&t2 $&top $&t3 $&bottom $&t4 $&top $&t5 0 $&t6 0 ]
save v(sfo) v(thr) v(hit)
tran 2n $&t6 0 20n
wrdata comp_ramp.txt v(sfo) v(thr) v(hit)

* trip points from the ramp, sfo - thr where hit crosses half the supply
let vhalf = {vdd_value} / 2
let tfall = -1
let trise = -1
meas tran tfall when v(hit)=$&vhalf rise=1
meas tran trise when v(hit)=$&vhalf fall=1
if tfall < 0 or trise < tfall
  echo "comparator did not trip and release on the ramp"
  quit 1
end
let sfofall = -1
let thrfall = -1
let sforise = -1
let thrrise = -1
meas tran sfofall find v(sfo) at=$&tfall
meas tran thrfall find v(thr) at=$&tfall
meas tran sforise find v(sfo) at=$&trise
meas tran thrrise find v(thr) at=$&trise
if sfofall < 0 or thrfall < 0 or sforise < 0 or thrrise < 0
  echo "comparator trip levels not measured"
  quit 1
end
let tripfall = sfofall - v(thr)[0]
let triprise = sforise - v(thr)[0]
set tripfall_text = "$&tripfall"
set triprise_text = "$&triprise"
echo "trip_fall = $&tripfall"
echo "trip_rise = $&triprise"
setplot const

* steps from rest beyond the trip point, each followed by a step back past the release
{steps}
tran 1n {step_stop} 0 5n
wrdata comp_steps.txt v(sfo) v(thr) v(hit)
quit 0
.endc
.end
"""

REPLAY_DECK = """gamutpixel model: the comparator block on the model's own sfo pulses
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}

* bias and threshold in the {range_name} range
iref iref 0 0.5u
xbias iref vbp vcasp vcasn vref vknee ib_csa ib_fol ib_krum ib_comp ib_tdac vdd 0 bias
rcsa ib_csa 0 1meg
rfol ib_fol 0 1meg
rkrum ib_krum 0 1meg
xtdac vref bl thr ib_tdac range trim0 trim1 trim2 trim3 vdd 0 tdac
vrange range 0 {range_level}
vtrim0 trim0 0 {{vdd}}
vtrim1 trim1 0 {{vdd}}
vtrim2 trim2 0 {{vdd}}
vtrim3 trim3 0 0

* sfo is bl plus its rest offset less the modelled swing, as in the blocks run
edrive shifted 0 bl 0 1
vdelta drive shifted dc {rest} pwl(
{pulses} )
rsrc drive sfo 80k
cw_sfo sfo 0 5f
xcomp sfo thr hit ib_comp vdd 0 comp
xload hit_b hit vdd 0 sg13g2_inv_1

* the fixture's starts, so the bias and the DAC reach their operating point at every corner
{nodesets}
.nodeset v(bl)=0.4 v(thr)=0.38 v(vref)=0.7 v(vknee)=0.46
.nodeset v(hit)=0 v(xcomp.hitb)={vdd_value} v(xcomp.out)=0

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sfo) v(thr) v(hit)
tran 2n {stop} 0 5n
wrdata replay_{range_name}.txt v(sfo) v(thr) v(hit)
quit 0
.endc
.end
"""

CHANNEL_DECK = """gamutpixel model: one 10 ke hit on the channel and its noise
.include {header}
.include {netlist}
.include {fixture}
.param ileak={ileak}
{cinj}

vdd vdd 0 {{vdd}}
xdut vdd inj_source range_level trim0_level trim1_level trim2_level trim3_level hit_buffered dut

* injection step with a 5 ns edge, mid code
vinj inj_source 0 dc 0 ac 1 pwl(0 0 {hit_at} 0 {hit_end} {{{charge}*unit}})
vrange range_level 0 0
vtrim0 trim0_level 0 {{vdd}}
vtrim1 trim1_level 0 {{vdd}}
vtrim2 trim2_level 0 {{vdd}}
vtrim3 trim3_level 0 0

{measure_cinj}
* noise of sfo minus thr at rest, 1 Hz to 1 GHz, in each range
set filetype=ascii
noise v(xdut.xchannel.sfo, xdut.xchannel.thr) vinj dec 20 1 1g
setplot noise1
write noise_fine.txt frequency onoise_spectrum
setplot const
alter vrange dc={vdd_value}
noise v(xdut.xchannel.sfo, xdut.xchannel.thr) vinj dec 20 1 1g
setplot noise3
write noise_coarse.txt frequency onoise_spectrum
setplot const
alter vrange dc=0
set filetype=binary

* one hit in the fine range
save v(xdut.hit) v(xdut.xchannel.sfo) v(xdut.inj) v(xdut.in)
tran 2n {stop}
wrdata channel.txt v(xdut.hit) v(xdut.xchannel.sfo) v(xdut.inj) v(xdut.in)
quit 0
.endc
.end
"""



# servo on the baseline, placed inside the opened channel
SERVO = ["rmodel_servo out model_servo 1g", "cmodel_servo model_servo vss 1", "gmodel_servo vss in model_servo vref 1u"]


def open_krummenacher(text):
    """The flat channel netlist with its Krummenacher switched off.

    The tail sink's gate goes to vss and the sfo-side gate of the pair to bl,
    as the charge bench does with the blocks, and a servo far below 1 Hz holds
    out at vref instead. Every other device and wire of the extraction stays.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    opened, inside, tails, pairs = [], False, 0, 0
    for line in lines:
        words = line.split()
        lower = [word.lower() for word in words]
        if lower[:2] == [".subckt", "channel"]:
            inside = True
            opened.append(line)
            opened.extend(SERVO)
            continue
        if inside and lower and lower[0].startswith(".ends"):
            inside = False
        if inside and len(words) > 5 and lower[0].startswith("x") and lower[5] == "sg13_lv_nmos" \
                and "xkrum_tail" in (lower[1], lower[3]):
            if lower[2] == "ib_krum":
                words[2] = "vss"
                tails += 1
            elif lower[2] == "sfo":
                words[2] = "bl"
                pairs += 1
            line = " ".join(words)
        opened.append(line)
    if tails == 0 or pairs == 0:
        raise MeasurementError(f"the channel netlist has {tails} Krummenacher tail devices and {pairs} sfo-side pair "
                               "devices under their flat names; the charge run needs the flat channel extraction")
    return "\n".join(opened) + "\n"


def block_nodesets(root, vdd):
    """The fixture's starts for the channel's nets, under the names of a deck that
    places the blocks itself, with the supply-relative ones at this corner's vdd."""
    starts = {}
    fixture = (root / "benches" / "dut.spice").read_text()
    for name, value in re.findall(r"v\(([^)]+)\)=(\{vdd(?:-[0-9.]+)?\}|[-+0-9.eE]+)", fixture):
        if name.startswith("xchannel.") or name == "iref":
            drop = value.strip("{}").partition("-")[2] if value.startswith("{") else None
            starts[name.removeprefix("xchannel.")] = (vdd - float(drop or 0)) if value.startswith("{") else float(value)
    return "\n".join(f".nodeset v({name})={value:.4g}" for name, value in starts.items())


def staircase_source():
    points = ["0 0", f"{FIRST_STEP_AT:.9g} 0"]
    at = FIRST_STEP_AT
    for index, charge in enumerate(STAIRCASE):
        points.append(f"{at + EDGE:.9g} {{{charge}*unit}}")
        at += FIRST_STEP_TIME if index == 0 else STEP_TIME
        points.append(f"{at:.9g} {{{charge}*unit}}")
    return " ".join(points), at


def step_times():
    starts = [FIRST_STEP_AT]
    for index in range(1, len(STAIRCASE)):
        starts.append(FIRST_STEP_AT + FIRST_STEP_TIME + (index - 1) * STEP_TIME)
    return np.array(starts)


def krummenacher_section(name, ileak):
    # control lines for one range, with the rest level echoed for the model
    return "\n".join([
        f"dc vdelta -{REST_SPAN} {REST_SPAN} {REST_STEP}",
        "let rest = -1",
        f"meas dc rest when i(vin)={-ileak:.6g}",
        "if rest < -0.9",
        f"  echo \"no rest level of the Krummenacher in the {name} range\"",
        "  quit 1",
        "end",
        f"echo \"rest_{name} = $&rest\"",
        "set rest_text = \"$&rest\"",
        "let rest_end = rest - " + f"{RAMP_DEPTH}",
        f"alter @vdelta[pwl] = [ 0 $&rest {RAMP_AT:.9g} $&rest {RAMP_AT + RAMP_TIME:.9g} $&rest_end "
        f"{RAMP_AT + 2 * RAMP_TIME:.9g} $&rest {RAMP_AT + 2 * RAMP_TIME + RAMP_AFTER:.9g} $&rest ]",
        "save i(vin) v(drive) v(bl)",
        f"tran 2n {RAMP_AT + 2 * RAMP_TIME + RAMP_AFTER:.9g}",
        f"wrdata krum_{name}.txt i(vin) v(drive) v(bl)",
        "setplot const",
        f"let step_end = $rest_text - {KRUM_STEP}",
        f"alter @vdelta[pwl] = [ 0 $rest_text {RAMP_AT:.9g} $rest_text {RAMP_AT + EDGE:.9g} $&step_end ]",
        f"tran 2n {RAMP_AT + KRUM_STEP_TIME:.9g}",
        f"wrdata krum_step_{name}.txt i(vin) v(drive) v(bl)",
        "setplot const",
    ])


def comparator_steps():
    # steps as ngspice control lines that place each level from the measured trip points
    lines = []
    times = [0.0, 1e-6]
    values = ["0", "0"]
    at = 1e-6
    for overdrive in OVERDRIVES_MV:
        low = f"$tripfall_text - $depth_text - {overdrive / 1e3:.4g}"
        high = f"$triprise_text - $depth_text + {overdrive / 1e3:.4g}"
        times += [at + 10e-9, at + STEP_SPACING, at + STEP_SPACING + 10e-9, at + 2 * STEP_SPACING]
        values += [low, low, high, high]
        at += 2 * STEP_SPACING
    for index, value in enumerate(values):
        lines.append(f"let level{index} = {value}")
    pairs = " ".join(f"{time:.9g} $&level{index}" for index, time in enumerate(times))
    lines.append(f"alter @vdelta[pwl] = [ {pairs} ]")
    return "\n".join(lines), at


def replay_source(channel, rest, charges):
    """PWL points of sfo - bl for each modelled pulse, and where each pulse lies.

    Each pulse is cut where the swing has come back within REPLAY_VOLTS of
    the rest plus REPLAY_TAIL, and thinned to points REPLAY_VOLTS or
    REPLAY_TIME apart.
    """
    points = [(0.0, rest)]
    spans = []
    at = REPLAY_GAP
    for charge in charges:
        t, swing = channel.record(charge, LONGEST_REPLAY)
        peak = int(np.argmax(swing))
        back = np.nonzero(swing[peak:] < REPLAY_VOLTS)[0]
        if back.size == 0:
            raise MeasurementError(f"the modelled sfo has not come back {LONGEST_REPLAY * 1e6:.0f} us after {charge} e")
        end = t[peak + back[0]] + REPLAY_TAIL
        keep = t <= end
        points.append((at, rest))
        last_time, last_swing = 0.0, 0.0
        for time, value in zip(t[keep], swing[keep]):
            if abs(value - last_swing) >= REPLAY_VOLTS or time - last_time >= REPLAY_TIME:
                points.append((at + time, rest - value))
                last_time, last_swing = time, value
        points.append((at + end, rest))
        spans.append((charge, at, at + end))
        at += end + REPLAY_GAP
    lines = []
    for index in range(0, len(points), 8):
        lines.append("+ " + " ".join(f"{time:.9g} {value:.6g}" for time, value in points[index:index + 8]))
    return "\n".join(lines), spans, at


def comparator_from_replay(run, range_name, spans, trip_fall, trip_rise, vdd):
    """Lag and delay of each edge fitted on the replayed model pulses."""
    wave = read_wrdata(run / f"replay_{range_name}.txt")
    t = wave["time"]
    u = wave["v(sfo)"] - wave["v(thr)"][0]
    hit = wave["v(hit)"]
    rising_events, falling_events, missed = [], [], []
    for charge, start, end in spans:
        window = (t >= start - 0.1e-6) & (t <= end)
        rise = model.first_crossing(t[window], hit[window], vdd / 2, rising=True)
        fall = None if rise is None else model.first_crossing(t[window], hit[window], vdd / 2, rising=False, after=rise)
        if fall is None:
            missed.append(charge)
            continue
        rising_events.append((t[window], u[window], rise))
        after = window & (t >= rise)
        falling_events.append((t[after], u[after], fall))
    if missed:
        print(f"model: no whole pulse from the comparator block in the {range_name} range at {missed} e")
    lag_rise, delay_rise, misfit_rise = model.delay_fit(rising_events, trip_fall, rising=False)
    lag_fall, delay_fall, misfit_fall = model.delay_fit(falling_events, trip_rise, rising=True)
    comparator = model.Comparator(trip_fall, trip_rise, lag_rise, delay_rise, lag_fall, delay_fall)
    return comparator, misfit_rise, misfit_fall


def simulate(run, name, deck):
    """Write one deck into the run folder and run ngspice on it."""
    (run / f"{name}.sp").write_text(deck)
    with open(run / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    text = (run / f"{name}.log").read_text()
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} on {name}, see {run / (name + '.log')}")
    if "Transient op started" in text:
        raise MeasurementError(f"an operating point of {name} converged only by the transient fallback")
    for line in text.splitlines():
        if line.lower().startswith("error"):
            raise MeasurementError(f"{name}: {line}")
    print(f"model: {name} deck done")


def started(run, deck):
    """The deck with starts from its own operating point near room temperature.

    The channel's operating point at 0 C can fall back to the transient op
    from the fixture's starts alone, as in the trim bench, so it is solved at
    27 C first (35, 10 and 50 C if that fails).
    """
    circuit, control = deck.split(".option method=gear", 1)
    for temp in START_TEMPS:
        try:
            simulate(run, "start", circuit + START.format(temp=temp))
            break
        except MeasurementError as error:
            print(f"model: no start at {temp} C: {error}")
    else:
        raise MeasurementError(f"no start converged at {START_TEMPS} C")
    return circuit + start_nodesets(run / "start.txt") + "\n\n.option method=gear" + control


def figures(path):
    """The `name = number` lines that a deck echoed into its log."""
    found = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().isidentifier():
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise MeasurementError(f"{path}: {line!r} is not a number") from None
    return found


def feedback_from_staircase(run):
    """Feedback curve and step response from the charge run."""
    wave = read_wrdata(run / "charge.txt")
    t = wave["time"]
    out = wave["v(xdut.xchannel.out)"]
    sfo = wave["v(xdut.xchannel.sfo)"]
    cinj = read_capacitance(run / "cinj.txt")
    starts = step_times()
    settle = STEP_TIME - 1e-8
    if t[0] > starts[0] - DRIFT_WINDOW or t[-1] < starts[-1] + settle:
        raise MeasurementError(f"{run / 'charge.txt'} ends at {t[-1]:.4g} s, before the staircase does")

    # each step against the trend before it, summed
    charges, out_drops, sfo_drops = [], [], []
    out_total = sfo_total = 0.0
    for start in starts:
        before = start - 1e-8
        for trace, drops in ((out, out_drops), (sfo, sfo_drops)):
            level = np.interp(before, t, trace)
            trend = (level - np.interp(before - DRIFT_WINDOW, t, trace)) / DRIFT_WINDOW
            drops.append(level + trend * (settle + 1e-8) - np.interp(start + settle, t, trace))
        charges.append(step_electrons(cinj, t, wave["v(xdut.inj)"], wave["v(xdut.in)"], starts[0] - 1e-8, start + settle))
    out_curve = np.cumsum(out_drops)
    sfo_curve = np.cumsum(sfo_drops)
    feedback = model.feedback_curve(charges, out_curve, sfo_curve)

    # first step alone for the response
    rest = np.interp(starts[0] - 1e-8, t, sfo)
    response = model.step_response(t, rest - sfo, starts[0], settle, starts[0] + FIRST_STEP_TIME - 1e-8)
    in_level = float(wave["v(xdut.in)"][0])
    return feedback, response, in_level, np.array(charges), out_curve


def comparator_from_blocks(run, vdd):
    """Trip points from the ramp and both edge fits from the steps."""
    ramp = read_wrdata(run / "comp_ramp.txt")
    t = ramp["time"]
    u = ramp["v(sfo)"] - ramp["v(thr)"][0]
    hit = ramp["v(hit)"]
    rise, fall = single_pulse(t, hit, vdd / 2, after=t[0])
    trip_fall = float(np.interp(rise, t, u))
    trip_rise = float(np.interp(fall, t, u))

    # one event an edge, from each step to the next
    steps = read_wrdata(run / "comp_steps.txt")
    t = steps["time"]
    u = steps["v(sfo)"] - steps["v(thr)"][0]
    hit = steps["v(hit)"]
    rising_events, falling_events = [], []
    at = 1e-6
    for _ in OVERDRIVES_MV:
        for events in (rising_events, falling_events):
            window = (t >= at - 0.2e-6) & (t <= at + STEP_SPACING - 0.05e-6)
            edge = model.first_crossing(t[window], hit[window], vdd / 2, rising=events is rising_events)
            if edge is None:
                raise MeasurementError(f"no hit edge after the comparator step at {at * 1e6:.2f} us")
            events.append((t[window], u[window], edge))
            at += STEP_SPACING
    lag_rise, delay_rise, misfit_rise = model.delay_fit(rising_events, trip_fall, rising=False)
    lag_fall, delay_fall, misfit_fall = model.delay_fit(falling_events, trip_rise, rising=True)
    comparator = model.Comparator(trip_fall, trip_rise, lag_rise, delay_rise, lag_fall, delay_fall)
    return comparator, misfit_rise, misfit_fall


def krummenacher(run, range_name, ut):
    """Discharge against the sfo swing from the ramp below the rest level and back."""
    wave = read_wrdata(run / f"krum_{range_name}.txt")
    t = wave["time"]
    current = wave["i(vin)"]
    rest = float(np.interp(RAMP_AT - 1e-8, t, current))
    swing = np.interp(RAMP_AT - 1e-8, t, wave["v(drive)"]) - wave["v(drive)"]
    discharge = rest - current
    turn = RAMP_AT + RAMP_TIME
    down = (t >= RAMP_AT) & (t <= turn)
    up = (t >= turn) & (t <= turn + RAMP_TIME)
    if np.count_nonzero(down) < 8 or np.count_nonzero(up) < 8 or t[-1] < turn + RAMP_TIME:
        raise MeasurementError(f"{run / f'krum_{range_name}.txt'} does not hold the whole ramp")

    # hold drift from the late part of the step, per charge withheld from the diode
    step = read_wrdata(run / f"krum_step_{range_name}.txt")
    late = (step["time"] >= RAMP_AT + KRUM_STEP_TIME / 2) & (step["time"] <= RAMP_AT + KRUM_STEP_TIME - 1e-8)
    if np.count_nonzero(late) < 8:
        raise MeasurementError(f"{run / f'krum_step_{range_name}.txt'} ends before the step has settled")
    step_rest = float(np.interp(RAMP_AT - 1e-8, step["time"], step["i(vin)"]))
    step_discharge = step_rest - step["i(vin)"][late]
    drift = np.polyfit(step["time"][late], step_discharge, 1)[0]
    hold = drift / float(np.mean(step_discharge))

    # settled curve: take out the drift, then down and up average out the tail's lag
    # and the gate coupling
    withheld = np.concatenate(([0.0], np.cumsum(0.5 * (discharge[1:] + discharge[:-1]) * np.diff(t))))
    withheld -= np.interp(RAMP_AT, t, withheld)
    corrected = discharge - hold * np.where(t > RAMP_AT, withheld, 0.0)
    levels = np.linspace(0.01, 0.9, 120) * RAMP_DEPTH
    falling = np.interp(levels, swing[down], corrected[down])
    rising = np.interp(levels, swing[up][::-1], corrected[up][::-1])
    ikrum, n, offset, misfit = model.krummenacher_fit(levels, 0.5 * (falling + rising), ut)
    settled = model.Discharge(ikrum, n, ut, offset, hold=hold)

    # tail lag and gate coupling from the whole ramp
    grid = np.arange(RAMP_AT - 0.1e-6, turn + RAMP_TIME, FIT_STEP)
    discharge_model, tail_misfit = model.tail_fit(settled, grid, np.interp(grid, t, swing),
                                                  np.interp(grid, t, discharge))
    return (ikrum, n, offset, misfit), discharge_model, tail_misfit


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    celsius = float(os.environ["SIGNOFF_TEMP"])
    ileak = os.environ.get("SIGNOFF_ILEAK", "0")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = Path.cwd()
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (run / ".spiceinit").write_text(spiceinit.read_text())
    ut = model.thermal_voltage(celsius)
    leak = float(ileak.replace("p", "e-12").replace("n", "e-9"))

    # charge on the feedback, with the Krummenacher off
    print("model: charge staircase on the channel with its Krummenacher off")
    source, stop = staircase_source()
    opened = run / "channel_opened.spice"
    opened.write_text(open_krummenacher(Path(netlist).read_text()))
    fixture = write_fixture(run, root, netlist)
    simulate(run, "charge", started(run, CHARGE_DECK.format(measure_cinj=MEASURE_CINJ, header=header, opened=opened, fixture=fixture, ileak=ileak,
                                                           cinj=CINJ, staircase=source,
                                                           stop=stop + 0.05e-6)))
    feedback, response, in_level, charges, out_curve = feedback_from_staircase(run)
    cf, cadd, knee, knee_misfit = model.adaptive_fit(charges, out_curve)

    # threshold, Krummenacher and comparator blocks
    print("model: threshold depth, Krummenacher sweeps and comparator steps")
    steps, step_stop = comparator_steps()
    simulate(run, "blocks", BLOCKS_DECK.format(header=header, netlist=netlist, in_level=f"{in_level:.6f}",
                                               krum_fine=krummenacher_section("fine", leak),
                                               krum_coarse=krummenacher_section("coarse", leak), ramp_top=RAMP_TOP,
                                               ramp_bottom=RAMP_BOTTOM, ramp_rate=RAMP_RATE, steps=steps,
                                               nodesets=block_nodesets(root, vdd),
                                               step_stop=step_stop, vdd_value=vdd))
    levels = figures(run / "blocks.log")
    for name in ("depth_fine", "depth_coarse"):
        if not 1e-3 < levels.get(name, 0.0) < 0.2:
            raise MeasurementError(f"threshold depth {name} is {levels.get(name)!r} V")
    for name in ("rest_fine", "rest_coarse"):
        if name not in levels:
            raise MeasurementError(f"the blocks run printed no {name}")
    comparator, misfit_rise, misfit_fall = comparator_from_blocks(run, vdd)
    ranges, discharges, tail_misfits = {}, {}, {}
    for name in ("fine", "coarse"):
        ranges[name], discharges[name], tail_misfits[name] = krummenacher(run, name, ut)

    # transistor hit and noise on the whole channel
    print("model: 10 ke hit on the channel, noise at the comparator input")
    simulate(run, "channel", started(run, CHANNEL_DECK.format(measure_cinj=MEASURE_CINJ, header=header, netlist=netlist, fixture=fixture, ileak=ileak,
                                                             cinj=CINJ, hit_at=HIT_AT, hit_end=HIT_AT + EDGE,
                                                             charge=HIT_CHARGE, stop=HIT_STOP,
                                                             vdd_value=vdd)))
    wave = read_wrdata(run / "channel.txt")
    t = wave["time"]
    cinj = read_capacitance(run / "cinj.txt")
    hit_charge = step_electrons(cinj, t, wave["v(xdut.inj)"], wave["v(xdut.in)"], HIT_AT - 1e-8, t[-1])
    rise, fall = single_pulse(t, wave["v(xdut.hit)"], vdd / 2, after=HIT_AT - 1e-8)
    transistor_tot = fall - rise
    noise = {}
    for name in ("fine", "coarse"):
        spectrum = read_ascii_raw(run / f"noise_{name}.txt")
        noise[name] = model.rms_noise(spectrum["frequency"], spectrum["onoise_spectrum"])

    # model in each range
    channels, replayed = {}, {}
    for name in ("fine", "coarse"):
        depth = levels[f"depth_{name}"] + levels[f"rest_{name}"]
        stepped = model.Channel(feedback, response, discharges[name], comparator, depth)

        # comparator lags from the model's own pulses played on the comparator block
        print(f"model: {name} range pulses on the comparator block")
        pulses, spans, replay_stop = replay_source(stepped, levels[f"rest_{name}"], REPLAY_CHARGES[name])
        simulate(run, f"replay_{name}", REPLAY_DECK.format(
            header=header, netlist=netlist, range_name=name, range_level=0 if name == "fine" else vdd,
            rest=f"{levels[f'rest_{name}']:.6g}", pulses=pulses, stop=f"{replay_stop:.9g}", vdd_value=vdd,
            nodesets=block_nodesets(root, vdd)))
        replayed[name] = comparator_from_replay(run, name, spans, comparator.trip_fall, comparator.trip_rise, vdd)
        channels[name] = model.Channel(feedback, response, discharges[name], replayed[name][0], depth)

    # ToT at 10 ke against the transistors
    print("model: ToT at 10 ke, walk over 48 charges, jitter at 1.5 ke")
    modelled = channels["fine"].pulse(hit_charge)
    error = 100.0 * (modelled.tot / transistor_tot - 1.0)

    # walk in the coarse range; a charge below the threshold leaves the walk and its
    # figures out, so signoff reports them as not measured while the other rows stand
    leads, tots = [], []
    try:
        for charge in WALK_CHARGES:
            pulse = channels["coarse"].pulse(charge)
            leads.append(pulse.rise)
            tots.append(pulse.tot)
        offset, amplitude, scale, walk_rms = model.exponential_fit(tots, leads)
    except MeasurementError as problem:
        print(f"model: walk not measured: {problem}")
        leads = []
    jitter = {}
    for name in channels:
        try:
            jitter[name] = noise[name] / abs(channels[name].pulse(JITTER_CHARGE).slope)
        except MeasurementError as problem:
            print(f"model: jitter in the {name} range not measured: {problem}")

    # figures
    print(f"charge {hit_charge:.1f} e: ToT {transistor_tot * 1e6:.4f} us on transistors, {modelled.tot * 1e6:.4f} us on the model")
    results = {}
    if leads:
        for charge, lead, tot in zip(WALK_CHARGES, leads, tots):
            fitted = offset + amplitude * math.exp(-tot / scale)
            print(f"coarse {charge:9.0f} e: lead {lead * 1e9:7.2f} ns, ToT {tot * 1e6:7.4f} us, "
                  f"residual {(lead - fitted) * 1e9:6.2f} ns")
        results.update({
            "walk_rms_ns": walk_rms * 1e9,
            "walk_offset_ns": offset * 1e9,
            "walk_amplitude_ns": amplitude * 1e9,
            "walk_scale_us": scale * 1e6,
            "walk_span_ns": (max(leads) - min(leads)) * 1e9,
        })
    if "coarse" in jitter:
        results["jitter_ns"] = jitter["coarse"] * 1e9
    if "fine" in jitter:
        results["jitter_fine_ns"] = jitter["fine"] * 1e9
    results.update({
        "tot_10ke_error_pct": error,
        "tot_10ke_transistor_us": transistor_tot * 1e6,
        "tot_10ke_model_us": modelled.tot * 1e6,
        "charge_10ke_e": hit_charge,
        "ikrum_fine_na": ranges["fine"][0] * 1e9,
        "ikrum_coarse_na": ranges["coarse"][0] * 1e9,
        "n_fine": ranges["fine"][1],
        "n_coarse": ranges["coarse"][1],
        "krum_offset_fine_mv": ranges["fine"][2] * 1e3,
        "krum_offset_coarse_mv": ranges["coarse"][2] * 1e3,
        "rest_fine_mv": levels["rest_fine"] * 1e3,
        "rest_coarse_mv": levels["rest_coarse"] * 1e3,
        "krum_fit_fine_pa": ranges["fine"][3] * 1e12,
        "krum_fit_coarse_pa": ranges["coarse"][3] * 1e12,
        "krum_tail_fine_ff": discharges["fine"].tail * 1e15,
        "krum_tail_coarse_ff": discharges["coarse"].tail * 1e15,
        "krum_coupling_fine_ff": discharges["fine"].coupling * 1e15,
        "krum_coupling_coarse_ff": discharges["coarse"].coupling * 1e15,
        "krum_hold_fine_per_us": discharges["fine"].hold * 1e-6,
        "krum_hold_coarse_per_us": discharges["coarse"].hold * 1e-6,
        "krum_ramp_fit_fine_pa": tail_misfits["fine"] * 1e12,
        "krum_ramp_fit_coarse_pa": tail_misfits["coarse"] * 1e12,
        "cf_ff": cf * 1e15,
        "cadd_ff": cadd * 1e15,
        "knee_mv": knee * 1e3,
        "knee_fit_pct": 100 * knee_misfit,
        "depth_fine_mv": levels["depth_fine"] * 1e3,
        "depth_coarse_mv": levels["depth_coarse"] * 1e3,
        "trip_fall_mv": comparator.trip_fall * 1e3,
        "trip_rise_mv": comparator.trip_rise * 1e3,
        "comp_lag_rise_ns": comparator.lag_rise * 1e9,
        "comp_delay_rise_ns": comparator.delay_rise * 1e9,
        "comp_fit_rise_ns": misfit_rise * 1e9,
        "comp_lag_fall_ns": comparator.lag_fall * 1e9,
        "comp_delay_fall_ns": comparator.delay_fall * 1e9,
        "comp_fit_fall_ns": misfit_fall * 1e9,
        "replay_lag_rise_fine_ns": replayed["fine"][0].lag_rise * 1e9,
        "replay_delay_rise_fine_ns": replayed["fine"][0].delay_rise * 1e9,
        "replay_lag_fall_fine_ns": replayed["fine"][0].lag_fall * 1e9,
        "replay_delay_fall_fine_ns": replayed["fine"][0].delay_fall * 1e9,
        "replay_fit_rise_fine_ns": replayed["fine"][1] * 1e9,
        "replay_fit_fall_fine_ns": replayed["fine"][2] * 1e9,
        "replay_lag_rise_coarse_ns": replayed["coarse"][0].lag_rise * 1e9,
        "replay_delay_rise_coarse_ns": replayed["coarse"][0].delay_rise * 1e9,
        "replay_lag_fall_coarse_ns": replayed["coarse"][0].lag_fall * 1e9,
        "replay_delay_fall_coarse_ns": replayed["coarse"][0].delay_fall * 1e9,
        "replay_fit_rise_coarse_ns": replayed["coarse"][1] * 1e9,
        "replay_fit_fall_coarse_ns": replayed["coarse"][2] * 1e9,
        "noise_fine_mv": noise["fine"] * 1e3,
        "noise_coarse_mv": noise["coarse"] * 1e3,
    })
    for name, value in results.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
