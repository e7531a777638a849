# ----------------------------------------------------------------------------
# model.py : block runs, model parameters and model figures
# ----------------------------------------------------------------------------
"""Command bench model.

Block runs at the corner give the parameters of the real-number model
(model/bamtiq_model.sv), written as bamtiq_params.svh in the run folder:

- the bank alone on a rail source at 1.08, 1.20 and 1.32 V, a DC sweep of
  its input, fitted by a quadratic in the rail;
- the LDO and bank with the bank input at vref, one transient holding the
  vddio ramp of the start-up bench, an 8-code step down and up, and every
  trim code in turn;
- the same circuit at code 16 on the 200 us vddio ramp of the slow-ramp
  bench, up, held and down, for the dropout and vtiq_ok's vddio trips;
- the track-and-hold with the bank attached, stepping between three levels
  about vref;
- the comparators' resolution time at four overdrives, by bank_resolution's
  method on a rail source;
- the .noise of the bank at the mid-scale trip point, an estimate.

Icarus then runs the model with the search RTL from power-up, and a sine
just below Nyquist at the code found. A DC sweep of the LDO and bank at
that code gives the transistors' transitions for the agreement figure.
The same sine at lower frequencies gives the model's curve against
frequency, model_frequency.csv, for the datasheet.
"""
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy

from bamtiq import corners, measure, search, spectrum, spice
from bamtiq import model_measure as fit
from bamtiq.bench_resolution import own_transitions
from bamtiq.measure import MeasurementError

LEVELS = search.LEVELS
CODES = 1 << search.BITS
RAIL_CENTRE = 1.20
RAILS = (1.08, 1.20, 1.32)
BANK_STEP = 0.0005

# one transient of the LDO and bank, times in seconds
RAMP_START = 1e-6
RAMP = 1e-6
STEP_CODES = 8
START_CODE = 16
STEP_DOWN = 8e-6
STEP_UP = 11e-6
STAIR_START = 14e-6
FIRST_HOLD = 2e-6
# At 1 us a code's hold was only 5% over five rail time constants at
# ss_cold, and under them with the planted rail-step fault.
CODE_HOLD = 1.5e-6
AVERAGE = 0.1e-6
TRIM_EDGE = 1e-9

# slow ramp of the LDO and bank, as benches/ldo_ramp.sp
SLOW_START = 5e-6
SLOW_RAMP = 200e-6
SLOW_HOLD = 20e-6
SLOW_LOW = 1.5
SLOW_TAIL = 5e-6
OK_BAND_FLOOR = 0.002
OK_LEVEL_MARGIN = 0.01
# both conditions of the LDO's regulation flag, ahead of its hold-off
CONDITION = "xldo.xcore.xok.both"

# track-and-hold run: the level steps in the hold phase of cycle 2, 5 and 8
TH_STEP = 0.15
TH_CYCLES = 11
READ_BEFORE_CAPTURE = 0.2e-9

# resolution runs
OVERDRIVES = (0.25, 0.5, 1.0, 2.0)
SEGMENT = 25e-9
EDGE = 0.1e-9
SWITCH_OHMS = 100
RESOLVED_HIGH = 0.8
RESOLVED_LOW = 0.2
# A 1 ns step limit timed every comparator within 1% of a 50 ps limit.
RESOLUTION_STEP = 1e-9

# The thermometer flip-flop needs 0.341 ns of setup at ss_cold (ff_row
# bench), the worst corner, so 0.35 ns is taken off the half period.
PERIOD_NS = 10.0
SETUP_NS = 0.35

# sine runs
SAMPLES = 4096
# Odd primes of cycles in SAMPLES, 1.0 to 40.7 MHz; 499 and 1009 sit beside
# the transistor sweep's 12.1 and 24.6 MHz. Each run takes about 4 s.
SWEEP_CYCLES = (41, 251, 499, 751, 1009, 1327, 1667)
NOISE_START = 1e3
NOISE_STOP = 1e10

ROOT = corners.ROOT
MODEL = ROOT / "model" / "bamtiq_model.sv"
BENCH = ROOT / "model" / "model_bench.sv"
LOGIC = ROOT / "rtl" / "bamtiq_cal.sv"


def header_value(header, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", header, re.MULTILINE)
    if not match:
        raise SystemExit(f"the header sets no .param {name}")
    return float(match.group(1))


def corner_name(header):
    first = header.splitlines()[0] if header else ""
    match = re.match(r"^\*\s*(\S+)", first)
    return match.group(1) if match else "unknown"


def outputs():
    return " ".join(f"t{k}" for k in range(1, LEVELS + 1))


# ----------------------------------------------------------------------------
# Bank against the rail
# ----------------------------------------------------------------------------

def bank_deck(header, netlist):
    saves = " ".join(f"v(t{k})" for k in range(1, LEVELS + 1))
    return f"""* bank alone at three rails
{header}
{netlist}
vrail vtiq 0 {RAILS[1]}
vin_source vin_source 0 {{vref}}
rin vin_source in {search.SOURCE_OHMS}
xbank in {outputs()} vtiq 0 tiq_bank
.save v(in) v(vtiq) {saves}
.dc vin_source {search.SWEEP_START} {search.SWEEP_STOP} {BANK_STEP} vrail {RAILS[0]} {RAILS[2]} {RAILS[1] - RAILS[0]:.4f}
.end
"""


def bank_runs(header, netlist, folder, log):
    """Transitions (3 x 15, V) of the bank alone at the three rails."""
    raw, _ = spice.run(bank_deck(header, netlist), folder, "model_bank")
    data = spice.read_raw(raw)
    inputs = numpy.real(data["v(in)"])
    rails = numpy.real(data["v(vtiq)"])
    count = inputs.size // len(RAILS)
    if count * len(RAILS) != inputs.size:
        raise MeasurementError("the nested sweep does not split into three rails")
    levels = numpy.zeros((len(RAILS), LEVELS))
    for n, rail in enumerate(RAILS):
        part = slice(n * count, (n + 1) * count)
        if abs(numpy.mean(rails[part]) - rail) > 1e-6:
            raise MeasurementError(f"sweep part {n} is not at the rail {rail} V")
        for k in range(LEVELS):
            levels[n, k] = measure.rising_crossing(inputs[part], numpy.real(data[f"v(t{k + 1})"])[part],
                                                   0.5 * rail)
        log(f"bank at {rail:.2f} V: T1 {levels[n, 0]:.4f} T8 {levels[n, 7]:.4f} "
            f"T15 {levels[n, 14]:.4f} V")
    return levels


# ----------------------------------------------------------------------------
# Rail: start-up, step settling and every code
# ----------------------------------------------------------------------------

def code_schedule():
    """(time, code) of every change of the trim code, and each code's hold window."""
    changes = [(0.0, START_CODE), (STEP_DOWN, START_CODE - STEP_CODES), (STEP_UP, START_CODE),
               (STAIR_START, 0)]
    windows = {0: (STAIR_START + FIRST_HOLD - AVERAGE, STAIR_START + FIRST_HOLD)}
    now = STAIR_START + FIRST_HOLD
    for code in range(1, CODES):
        changes.append((now, code))
        windows[code] = (now + CODE_HOLD - AVERAGE, now + CODE_HOLD)
        now += CODE_HOLD
    return changes, windows, now


def trim_pwl(changes, vdd):
    lines = []
    for bit in range(search.BITS):
        points = []
        level = None
        for when, code in changes:
            new = vdd if (code >> bit) & 1 else 0.0
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points.append((when, level))
                points.append((when + TRIM_EDGE, new))
            level = new
        wave = " ".join(f"{t:.6g} {v:.4f}" for t, v in points)
        lines.append(f"vtrim{bit} trim{bit}_source 0 pwl({wave})")
        lines.append(f"rtrim{bit} trim{bit}_source trim{bit} 200")
    return "\n".join(lines)


def reference_and_input():
    """vref and the bank's input at vref, each through the source resistance."""
    return f"""vref_source vref_source 0 {{vref}}
rref vref_source vref {search.SOURCE_OHMS}
vin_source vin_source 0 {{vref}}
rin vin_source in {search.SOURCE_OHMS}"""


def ldo_and_bank():
    """The LDO loaded by the bank and the logic's input, with the rail saves."""
    return f"""xldo vref trim0 trim1 trim2 trim3 trim4 vtiq vtiq_ok vdd vddio 0 ldo
xbank in {outputs()} vtiq 0 tiq_bank
cok vtiq_ok 0 5f
.option method=gear
.save v(vtiq) v(vddio) v(vtiq_ok) v({CONDITION})"""


def rail_deck(header, netlist, vdd, stop):
    changes, _, _ = code_schedule()
    ramp = f"pwl(0 0 {RAMP_START:g} 0 {RAMP_START + RAMP:g} {{vddio}})"
    return f"""* LDO and bank: start-up, 8-code steps and every code
{header}
{netlist}
vdd vdd 0 {{vdd}}
vddio vddio 0 {ramp}
{reference_and_input()}
{trim_pwl(changes, vdd)}
{ldo_and_bank()}
.tran 5n {stop:g} 0 10n
.end
"""


def slow_schedule(vddio):
    """(time, vddio) corners of the slow ramp up, hold and fall, and its end."""
    top = SLOW_START + SLOW_RAMP
    fall = top + SLOW_HOLD
    bottom = fall + SLOW_RAMP * (vddio - SLOW_LOW) / vddio
    return [(0.0, 0.0), (SLOW_START, 0.0), (top, vddio), (fall, vddio), (bottom, SLOW_LOW)], bottom + SLOW_TAIL


def slow_deck(header, netlist, vddio):
    # With 100 ns steps the run stopped on a too small step at node vref at
    # ss_cold where vtiq_ok rose, with the rail-step fault planted.
    points, stop = slow_schedule(vddio)
    ramp = " ".join(f"{t:.6g} {v:.4f}" for t, v in points)
    return f"""* LDO and bank at code {START_CODE} on a slow vddio ramp, up and down
{header}
{netlist}
vdd vdd 0 {{vdd}}
vddio vddio 0 pwl({ramp})
{reference_and_input()}
{search.trim_sources(START_CODE)}
{ldo_and_bank()}
.tran 20n {stop:g} 0 50n
.end
"""


def slow_runs(header, netlist, folder, vdd, goal, log):
    """dropout_v and vtiq_ok's vddio trips from the slow ramp."""
    vddio = header_value(header, "vddio")
    points, _ = slow_schedule(vddio)
    raw, _ = spice.run(slow_deck(header, netlist, vddio), folder, "model_slow")
    data = spice.read_raw(raw)
    time = numpy.real(data["time"])
    rail = numpy.real(data["v(vtiq)"])
    supply = numpy.real(data["v(vddio)"])
    ok = numpy.real(data["v(vtiq_ok)"])
    condition = numpy.real(data[f"v({CONDITION})"])
    up = time <= points[3][0]
    dropout, spread = fit.dropout_fit(supply[up], rail[up], goal)
    # The level trips where both conditions first hold, before the hold-off.
    rise = fit.supply_at_edge(time[up], condition[up], supply[up], 0.5 * vdd, falling=False)
    fall = fit.supply_at_edge(time[~up], ok[~up], supply[~up], 0.5 * vdd, falling=True)
    log(f"slow ramp: dropout {1e3 * dropout:.1f} mV (spread {1e3 * spread:.1f} mV), "
        f"vtiq_ok rises at vddio {rise:.3f} V and falls at {fall:.3f} V")
    if not fall < rise:
        raise MeasurementError("vtiq_ok falls above the vddio at which it rises")
    return {"dropout": dropout, "ok_rise_vddio": rise, "ok_fall_vddio": fall}


def rail_runs(header, netlist, folder, vdd, log):
    changes, windows, stop = code_schedule()
    raw, _ = spice.run(rail_deck(header, netlist, vdd, stop), folder, "model_rail")
    data = spice.read_raw(raw)
    time = numpy.real(data["time"])
    rail = numpy.real(data["v(vtiq)"])
    supply = numpy.real(data["v(vddio)"])
    ok = numpy.real(data["v(vtiq_ok)"])

    rails = numpy.array([fit.settled_value(time, rail, *windows[code]) for code in range(CODES)])
    if numpy.any(numpy.diff(rails) <= 0):
        raise MeasurementError("the rail does not rise with every code")
    down, settle_down = fit.step_tau(time, rail, STEP_DOWN, STEP_UP, STEP_CODES)
    up, settle_up = fit.step_tau(time, rail, STEP_UP, STAIR_START, STEP_CODES)
    rail_tau = max(down, up)
    log(f"8-code steps settle to a quarter code in {1e9 * settle_down:.0f} ns down, "
        f"{1e9 * settle_up:.0f} ns up")
    if CODE_HOLD < 5 * rail_tau:
        raise MeasurementError(f"each code is held {1e9 * CODE_HOLD:.0f} ns, under five time "
                               f"constants of {1e9 * rail_tau:.0f} ns")
    # The flag now rises near the settled rail, or on the start-up overshoot,
    # so the start-up regime ends below code 0's rail at the latest.
    edge_level = fit.level_at_edge(time, ok, rail, 0.5 * vdd)
    ok_level = min(edge_level, float(rails[0]) - OK_LEVEL_MARGIN)
    if fit.edge_times(time, ok, 0.5 * vdd, falling=True).size:
        raise MeasurementError("vtiq_ok falls in the fast run, on a code step")
    band, deficit = fit.ok_band(time, ok, rail, rails[START_CODE], 0.5 * vdd, OK_BAND_FLOOR)
    hold = fit.hold_off(time, numpy.real(data[f"v({CONDITION})"]), ok, 0.5 * vdd)
    log(f"fast ramp: vtiq_ok rises {1e9 * hold:.0f} ns after both of its conditions hold")
    log(f"fast ramp: vtiq_ok rises with the rail {1e3 * deficit:+.1f} mV below code "
        f"{START_CODE}'s, at {edge_level:.4f} V, ok_level {ok_level:.4f} V")
    slow = slow_runs(header, netlist, folder, vdd, rails[START_CODE], log)
    dropout = slow["dropout"]
    before = time <= STEP_DOWN
    taus = numpy.geomspace(1e-9, 10e-6, 241)
    startup_tau, residual = fit.startup_tau_fit(time[before], supply[before], rail[before],
                                                rails[START_CODE], rail_tau, ok_level, dropout,
                                                taus)
    log(f"start-up fit: tau {1e9 * startup_tau:.1f} ns at dropout {dropout:.3f} V, "
        f"rms error {1e3 * residual:.1f} mV")
    final_supply = float(supply[-1])
    if final_supply - dropout <= rails[-1]:
        raise MeasurementError(f"the fitted dropout {dropout:.3f} V would hold the rail below "
                               f"code 31 at vddio {final_supply:.2f} V")
    return {
        "rails": rails,
        "rail_tau": rail_tau,
        "startup_tau": startup_tau,
        "dropout": dropout,
        "ok_level": ok_level,
        "ok_rise_vddio": slow["ok_rise_vddio"],
        "ok_fall_vddio": slow["ok_fall_vddio"],
        "ok_band": band,
        "ok_hold": hold,
    }


# ----------------------------------------------------------------------------
# Track-and-hold
# ----------------------------------------------------------------------------

def th_levels(vref):
    """Source level of each clock cycle: vref, then below, above and back."""
    return ([vref] * 2 + [vref - TH_STEP] * 3 + [vref + TH_STEP] * 3 + [vref] * 3)


# Operating point of the block run, which starts in a hold phase with the
# signal selected. Without guesses Newton, gmin and source stepping and the
# transient fallback all failed at ss_cold on commit 2e56e25, with the
# leakers tried there, at the isolated well's diode. The guesses are
# th_track.sp's with the select latch in its other state, and hold is set
# to vref as there.
TH_SEEDS = """.ic v(hold)={vref}
.nodeset v(xth.nbias)=0.82 v(xth.tail)=0.55 v(xth.pbias)={vddio-1.02}
.nodeset v(xth.vrs)=1.41 v(xth.fbs)=1.39 v(xth.fb)=0.58 v(xth.nwt)=1.64
.nodeset v(xth.sgate)={vddio-0.87} v(xth.srail)=2.61 v(xth.vlow)=1.24
.nodeset v(xth.selb_lv)={vdd} v(xth.lsx1)=0.8 v(xth.lsout1)=2.61 v(xth.lsx2)=0
.nodeset v(xth.lsout2)=0 v(xth.selh)=0 v(xth.selhb)=2.61
.nodeset v(xth.vgc)=2.12 v(xth.clamped)=0.6
.nodeset v(xth.gate)=0 v(xth.gatex)=0 v(xth.pwell)=0 v(xth.bootb)=0
.nodeset v(xth.lowb)=0 v(xth.boott)={vdd} v(xth.passg)={vdd} v(xth.kick)={vdd}
.nodeset v(xth.gatelow)={vdd} v(xth.lowd)={vdd} v(xth.bootw)={vdd}"""


def th_deck(header, netlist, vref, rail, stop):
    period = PERIOD_NS * 1e-9
    levels = th_levels(vref)
    points = [(0.0, levels[0])]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            # the level steps 2.5 ns into the hold phase that ends cycle n - 1
            when = n * period + 0.25 * period
            points.append((when, levels[n - 1]))
            points.append((when + 0.2e-9, levels[n]))
    wave = " ".join(f"{t:.6g} {v:.6f}" for t, v in points)
    return f"""* track-and-hold with the bank attached
{header}
{netlist}
vdd vdd 0 {{vdd}}
vddio vddio 0 {{vddio}}
vrail vtiq 0 {rail:.6f}
vref_source vref_source 0 {{vref}}
rref vref_source vref {search.SOURCE_OHMS}
vin_source vin_source 0 pwl({wave})
rin vin_source vin {search.SOURCE_OHMS}
vsel sel 0 0
vck_source ck_source 0 pulse(0 {{vdd}} 5n 50p 50p 4.95n 10n)
rck ck_source ck 50
vckb_source ckb_source 0 pulse({{vdd}} 0 5n 50p 50p 4.95n 10n)
rckb ckb_source ckb 50
xth vin vref sel ck ckb hold vdd vddio 0 th
xbank hold {outputs()} vtiq 0 tiq_bank
{TH_SEEDS}
.option method=gear
.save v(hold) v(vin_source) v(ck)
.tran 20p {stop:g}
.end
"""


def th_runs(header, netlist, folder, vref, rail, vdd, log):
    levels = th_levels(vref)
    period = PERIOD_NS * 1e-9
    stop = (len(levels) + 0.5) * period
    raw, _ = spice.run(th_deck(header, netlist, vref, rail, stop), folder, "model_th")
    data = spice.read_raw(raw)
    time = numpy.real(data["time"])
    hold = numpy.real(data["v(hold)"])
    clock = numpy.real(data["v(ck)"])
    rises = measure.edge_times(time, clock, 0.5 * vdd, falling=False)
    falls = measure.edge_times(time, clock, 0.5 * vdd, falling=True)
    if rises.size < len(levels) or falls.size < len(levels) - 1:
        raise MeasurementError("the clock has too few edges")
    # cycle n tracks from rises[n] to falls[n]; its level was set in the hold before
    sources, helds, taus = [], [], []
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            taus.append(fit.track_tau(time, hold, rises[n], falls[n],
                                      float(numpy.interp(rises[n], time, hold)), levels[n]))
        # A held level is read where the source stays still through the
        # hold phase, since a rising step in the hold kicks the held node
        # (110 mV for 0.3 V at ss_cold).
        settled = 0 < n < len(levels) - 1 and levels[n - 1] == levels[n] == levels[n + 1]
        if settled and (n + 2 >= len(levels) or levels[n + 2] != levels[n]):
            capture = rises[n + 1]
            if capture > time[-1]:
                raise MeasurementError("the run ends before the last capture")
            sources.append(levels[n])
            helds.append(float(numpy.interp(capture - READ_BEFORE_CAPTURE, time, hold)))
    pedestal, pedestal_slope = fit.pedestal_fit(sources, helds, vref)
    for source, held in zip(sources, helds):
        log(f"held {held:.5f} V for {source:.3f} V: {1e3 * (held - source):+.2f} mV")
    log(f"track time constants: {', '.join(f'{1e9 * t:.3f}' for t in taus)} ns")
    return {"track_tau": max(taus), "pedestal": pedestal, "pedestal_slope": pedestal_slope}


# ----------------------------------------------------------------------------
# Resolution and noise
# ----------------------------------------------------------------------------

def resolution_wave(levels, lsb):
    """PWL points and steps (overdrive, comparator, start, rising) of every overdrive."""
    points = [(0.0, levels[0] - OVERDRIVES[0] * lsb)]
    steps = []
    now = 0.0
    for overdrive in OVERDRIVES:
        for index, level in enumerate(levels):
            below = level - overdrive * lsb
            above = level + overdrive * lsb
            for value, rising in ((below, None), (above, True), (below, False)):
                now += SEGMENT
                points.append((now, points[-1][1]))
                points.append((now + EDGE, value))
                if rising is not None:
                    steps.append((overdrive, index, now, rising))
    points.append((now + 2 * SEGMENT, points[-1][1]))
    return points, steps, now + 2 * SEGMENT


def resolution_deck(header, netlist, rail, points, stop):
    wave = " ".join(f"{t:.6g} {v:.6f}" for t, v in points)
    saves = " ".join(f"v(t{k})" for k in range(1, LEVELS + 1))
    # Each output carries 3 fF of wire and the 3 fF of a thermometer
    # flip-flop's master input, the row's own sizing note, in place of the
    # row. With the row the run took five times as long, and comparator 15
    # resolved 0.2 ns later at tt without the 3 fF.
    loads = "\n".join(f"cw{k} t{k} 0 6f" for k in range(1, LEVELS + 1))
    return f"""* bank resolution at four overdrives
{header}
{netlist}
vrail vtiq 0 {rail:.6f}
vin_source vin_source 0 pwl({wave})
rswitch vin_source in {SWITCH_OHMS}
xhold in 0 cap_cmim w=25.8u l=25.8u
xbank in {outputs()} vtiq 0 tiq_bank
{loads}
.option method=gear
.save v(in) {saves}
.tran {RESOLUTION_STEP:g} {stop:g}
.end
"""


def resolution_runs(header, netlist, folder, levels, rail, log):
    lsb = measure.linearity(levels)["lsb"]
    points, steps, stop = resolution_wave(levels, lsb)
    raw, _ = spice.run(resolution_deck(header, netlist, rail, points, stop), folder, "model_resolution")
    data = spice.read_raw(raw)
    time = numpy.real(data["time"])
    times = numpy.zeros((len(OVERDRIVES), LEVELS, 2))
    for overdrive, index, start, rising in steps:
        wave = numpy.real(data[f"v(t{index + 1})"])
        level = (RESOLVED_HIGH if rising else RESOLVED_LOW) * rail
        times[OVERDRIVES.index(overdrive), index, 0 if rising else 1] = measure.resolution_time(
            time, wave, start, start + SEGMENT, level, rising)
    worst = times.max(axis=2)
    at_one, tau = numpy.zeros(LEVELS), numpy.zeros(LEVELS)
    for k in range(LEVELS):
        at_one[k], tau[k] = fit.resolution_fit(OVERDRIVES, worst[:, k])
        log(f"comparator {k + 1:2d}: " + ", ".join(f"{1e9 * t:.2f}" for t in worst[:, k])
            + f" ns at {', '.join(str(o) for o in OVERDRIVES)} LSB; "
            f"{1e9 * at_one[k]:.3f} + {1e9 * tau[k]:.3f} ln(LSB/od) ns")
    return {"resolution_lsb": at_one, "resolution_tau": tau}


def noise_deck(header, netlist, rail, trip):
    # KLU gives wrong .noise results here, so Sparse is selected.
    return f"""* bank noise at the mid-scale trip point
{header}
{netlist}
vrail vtiq 0 {rail:.6f}
vin_source in 0 dc {trip:.7f} ac 1
xbank in {outputs()} vtiq 0 tiq_bank
.option sparse
.control
op
let out_level = v(t8)
print out_level
noise v(t8) vin_source dec 20 {NOISE_START:g} {NOISE_STOP:g}
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
print gain
setplot noise2
print onoise_total inoise_total
.endc
.end
"""


def printed(text, name):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"the run printed {len(found)} values of {name}")
    return float(found[0])


def noise_run(header, netlist, folder, rail, trip, log):
    _, text = spice.run(noise_deck(header, netlist, rail, trip), folder, "model_noise")
    level = printed(text, "out_level")
    if not 0.2 * rail < level < 0.8 * rail:
        raise MeasurementError(f"t8 sits at {level:.3f} V, not near its trip point")
    gain = printed(text, "gain")
    total = printed(text, "onoise_total")
    noise = fit.noise_estimate(total, gain)
    log(f"noise: t8 at {level:.3f} V, gain {gain:.1f}, output {1e3 * total:.3f} mV rms, "
        f"input {1e6 * noise:.1f} uV rms")
    return noise


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def assignment(name, value, comment):
    return f"{name:<21}= {value};{' ' * max(1, 14 - len(value))}// {comment}"


def params_text(corner, bank, rail, th, resolution, noise, note=""):
    transition, slope, curvature = bank
    rule = "// " + "-" * 76
    lines = [rule, f"// bamtiq_params.svh : model parameters at {corner}", rule,
             f"// Generated by bamtiq/model.py from block runs at {corner}. Do not edit."]
    if note:
        lines.append(f"// {note}")
    lines.append(f'{"corner_name":<21}= "{corner}";')
    lines.append(assignment("rail_centre", f"{RAIL_CENTRE:.3f}", "V, rail at which the fits are centred"))
    for k in range(1, LEVELS + 1):
        lines.append(assignment(f"transition[{k}]", f"{transition[k - 1]:.6f}",
                                f"V, comparator {k} at rail_centre"))
        lines.append(assignment(f"slope[{k}]", f"{slope[k - 1]:.6f}", "V/V, dT/dvtiq"))
        lines.append(assignment(f"curvature[{k}]", f"{curvature[k - 1]:.6f}", "V/V^2"))
    for code in range(CODES):
        lines.append(assignment(f"rail_at_code[{code}]", f"{rail['rails'][code]:.6f}",
                                "V, settled rail with the bank at vref"))
    lines += [
        assignment("rail_tau_ns", f"{1e9 * rail['rail_tau']:.3f}",
                   "small-step settling time constant (from the 8-code step)"),
        assignment("startup_tau_ns", f"{1e9 * rail['startup_tau']:.3f}",
                   "large-signal settling time constant at start-up"),
        assignment("dropout_v", f"{rail['dropout']:.4f}",
                   "vddio - vtiq below which the pass device saturates"),
        assignment("ok_level", f"{rail['ok_level']:.4f}",
                   "V, rail below which startup_tau_ns applies"),
        assignment("ok_rise_vddio", f"{rail['ok_rise_vddio']:.4f}",
                   "V, vddio above which the level flag sets"),
        assignment("ok_fall_vddio", f"{rail['ok_fall_vddio']:.4f}",
                   "V, vddio below which the level flag clears"),
        assignment("ok_band_v", f"{rail['ok_band']:.4f}",
                   "V, rail deficit within which the loop flag sets"),
        assignment("ok_hold_ns", f"{1e9 * rail['ok_hold']:.1f}",
                   "both flags held this long before vtiq_ok rises"),
        assignment("track_tau_ns", f"{1e9 * th['track_tau']:.4f}",
                   "T/H tracking time constant with the bank attached"),
        assignment("pedestal_v", f"{th['pedestal']:.6f}", "V, held minus source at vref"),
        assignment("pedestal_slope", f"{th['pedestal_slope']:.6f}",
                   "V/V, change of pedestal with level about vref"),
    ]
    for k in range(1, LEVELS + 1):
        lines.append(assignment(f"resolution_lsb_ns[{k}]", f"{1e9 * resolution['resolution_lsb'][k - 1]:.4f}",
                                f"ns for one LSB of overdrive, comparator {k}"))
        lines.append(assignment(f"resolution_tau_ns[{k}]", f"{1e9 * resolution['resolution_tau'][k - 1]:.4f}",
                                f"ns added per e-fold less overdrive, comparator {k}"))
    lines += [
        assignment("noise_v", f"{noise:.7f}", "V rms input-referred, estimate from .noise"),
        assignment("capture_window_ns", f"{PERIOD_NS / 2 - SETUP_NS:.3f}",
                   "ns from the sampling (falling) edge to the capture (rising) edge, less setup"),
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def compile_model(folder):
    binary = Path(folder) / "model_bench.vvp"
    command = ["iverilog", "-g2012", "-I", str(folder), "-s", "model_bench", "-o", str(binary),
               str(BENCH), str(MODEL), str(LOGIC)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    (Path(folder) / "model_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not binary.is_file():
        raise spice.SimulationError(f"iverilog failed: {result.stderr.strip()[:400]}")
    return binary


def run_model(binary, folder, name, arguments):
    result = subprocess.run(["vvp", "-n", str(binary)] + [f"+{a}" for a in arguments],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(text)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", text):
        raise spice.SimulationError(f"the model run {name} failed, see {name}.log")
    return text


def power_up(binary, folder, vref, vddio, log=None):
    """Trim code and start-up time (us), from vddio passing 3.0 V to ready."""
    text = run_model(binary, folder, "model_search", ["mode=search", f"vref={vref}", f"vddio={vddio}"])
    code = int(printed(text, "trim"))
    release = printed(text, "release_ns")
    supply = printed(text, "supply_ns")
    ready = printed(text, "ready_ns")
    if not 0 <= code < CODES or not release <= supply < ready:
        raise MeasurementError("the power-up run gives no valid code or ready time")
    if log is not None:
        log(f"power-up: reset released at {release:.0f} ns, vddio passes 3.0 V at {supply:.0f} ns, "
            f"ready at {ready:.0f} ns, {1e-3 * (ready - release):.3f} us after reset release")
    return code, 1e-3 * (ready - supply)


def sine_codes(binary, folder, sine, cycles, suffix=""):
    """Codes of the model on one sine of cycles over SAMPLES conversions.

    sine holds vref, vddio, trim, mid and amplitude.
    """
    codes_path = Path(folder) / f"model_codes{suffix}.txt"
    run_model(binary, folder, f"model_sine{suffix}", [
        "mode=sine", f"vref={sine['vref']}", f"vddio={sine['vddio']}", f"trim={sine['trim']}",
        f"mid={sine['mid']:.6f}", f"amplitude={sine['amplitude']:.6f}", f"cycles={cycles}",
        f"samples={SAMPLES}", f"codes={codes_path}"])
    try:
        codes = numpy.array([int(line) for line in codes_path.read_text().split()])
    except (OSError, ValueError) as failure:
        raise MeasurementError(f"the sine run's codes cannot be read: {failure}") from failure
    if codes.size != SAMPLES:
        raise MeasurementError(f"the sine run wrote {codes.size} of {SAMPLES} codes")
    return codes


def frequency_table(records, path, log=None):
    """Rows of frequency_hz, sndr_db, sfdr_db and enob from (cycles, codes) records."""
    rows = []
    for cycles, codes in sorted(records, key=lambda record: record[0]):
        result = spectrum.spectrum(codes, cycles, expected=SAMPLES)
        frequency = cycles / SAMPLES / (PERIOD_NS * 1e-9)
        rows.append((frequency, result["sndr_db"], result["sfdr_db"], result["enob"]))
        if log is not None:
            log(f"sine at {frequency / 1e6:.3f} MHz: SNDR {result['sndr_db']:.2f} dB, "
                f"SFDR {result['sfdr_db']:.2f} dB, ENOB {result['enob']:.3f}")
    numpy.savetxt(path, numpy.array(rows), fmt=["%.6e", "%.3f", "%.3f", "%.4f"], delimiter=",",
                  header="frequency_hz,sndr_db,sfdr_db,enob", comments="")
    return rows


# ----------------------------------------------------------------------------
# Parameter runs
# ----------------------------------------------------------------------------

def search_runs(header, netlist, folder, log):
    """The runs that the model's search needs, and the corner's conditions."""
    vdd = header_value(header, "vdd")
    vref = header_value(header, "vref")
    levels = bank_runs(header, netlist, folder, log)
    bank = fit.quadratic_fit(RAILS, levels, RAIL_CENTRE)
    rail = rail_runs(header, netlist, folder, vdd, log)
    th = th_runs(header, netlist, folder, vref, RAIL_CENTRE, vdd, log)
    # Noise and dither at the trip point decide the search's t8 counts.
    trip = float(fit.transition_at(bank[0][7], bank[1][7], bank[2][7], RAIL_CENTRE, RAIL_CENTRE))
    noise = noise_run(header, netlist, folder, RAIL_CENTRE, trip, log)
    return {"vdd": vdd, "vref": vref, "vddio": header_value(header, "vddio"),
            "bank": bank, "rail": rail, "th": th, "noise": noise}


def expected_rail(runs):
    """Rail at which T8 lands on vref through the pedestal, as the search aims."""
    transition, slope, curvature = runs["bank"]
    target = runs["vref"] + runs["th"]["pedestal"]
    rails = runs["rail"]["rails"]
    return fit.rail_for_level(transition[7], slope[7], curvature[7], target, RAIL_CENTRE,
                              float(rails[0]) - 0.05, float(rails[-1]) + 0.05)


def search_code(header, netlist, folder, log=print):
    """Trim code found by the model's search from power-up, for the whole bench.

    The resolution runs are left out, since the search reads comparator 8
    alone, which resolves an LSB within 1.3 ns at every corner. The
    parameter file says so in its banner.
    """
    folder = Path(folder)
    runs = search_runs(header, netlist, folder, log)
    none = {"resolution_lsb": numpy.zeros(LEVELS), "resolution_tau": numpy.zeros(LEVELS)}
    text = params_text(corner_name(header), runs["bank"], runs["rail"], runs["th"], none,
                       runs["noise"], "Search runs only: no resolution runs, every overdrive resolves.")
    (folder / "bamtiq_params.svh").write_text(text)
    binary = compile_model(folder)
    code, startup = power_up(binary, folder, runs["vref"], runs["vddio"])
    log(f"model search: code {code}, ready {startup:.2f} us after vddio passed 3.0 V")
    return code


def main():
    header, netlist, folder = search.signoff_inputs()
    log = lambda text: print(text, file=sys.stderr)
    corner = corner_name(header)
    runs = search_runs(header, netlist, folder, log)
    vref, vddio, vdd = runs["vref"], runs["vddio"], runs["vdd"]
    transition, slope, curvature = runs["bank"]

    # resolution at the rail where the search will put T8 on vref
    aim = expected_rail(runs)
    aimed = fit.transition_at(transition, slope, curvature, aim, RAIL_CENTRE)
    log(f"resolution runs at the expected rail {aim:.4f} V")
    resolution = resolution_runs(header, netlist, folder, aimed, aim, log)

    text = params_text(corner, runs["bank"], runs["rail"], runs["th"], resolution, runs["noise"])
    (folder / "bamtiq_params.svh").write_text(text)
    binary = compile_model(folder)
    code, startup_us = power_up(binary, folder, vref, vddio, log)
    rail = float(runs["rail"]["rails"][code])
    model_levels = fit.transition_at(transition, slope, curvature, rail, RAIL_CENTRE)
    lsb = measure.linearity(model_levels)["lsb"]
    th = runs["th"]
    mid = fit.input_referred(model_levels[7], th["pedestal"], th["pedestal_slope"], vref)
    cal_error = abs(mid - vref) / lsb
    log(f"model search: code {code}, rail {rail:.4f} V, T8 {model_levels[7]:.4f} V, "
        f"input-referred {mid:.4f} V, LSB {1e3 * lsb:.2f} mV")

    # mid-scale error at the reset code, before trim
    reset_rail = float(runs["rail"]["rails"][16])
    reset_levels = fit.transition_at(transition, slope, curvature, reset_rail, RAIL_CENTRE)
    reset_mid = fit.input_referred(reset_levels[7], th["pedestal"], th["pedestal_slope"], vref)
    raw_error = reset_mid - vref
    raw_lsb = measure.linearity(reset_levels)["lsb"]

    # transistors at the chosen code
    levels, mean_rail = own_transitions(header, netlist, folder, code)
    transistor_lsb = measure.linearity(levels)["lsb"]
    agreement, worst = fit.agreement_lsb(model_levels, levels, transistor_lsb)
    log(f"transistors at code {code}: mean rail {mean_rail:.4f} V, LSB {1e3 * transistor_lsb:.2f} mV, "
        f"worst comparator {worst + 1} at {1e3 * (model_levels[worst] - levels[worst]):+.2f} mV")

    # sine just below Nyquist
    cycles = fit.prime_below(SAMPLES // 2)
    held_mid = 0.5 * (model_levels[0] + model_levels[-1])
    centre = fit.input_referred(held_mid, th["pedestal"], th["pedestal_slope"], vref)
    amplitude = 0.5 * (LEVELS + 1) * lsb / (1 + th["pedestal_slope"])
    sine = {"vref": vref, "vddio": vddio, "trim": code, "mid": centre, "amplitude": amplitude}
    codes = sine_codes(binary, folder, sine, cycles)
    sndr, power_db = fit.sndr(codes, cycles)
    frequency = cycles / SAMPLES / (PERIOD_NS * 1e-9)
    numpy.savetxt(folder / "model_sine_codes.csv", numpy.column_stack([numpy.arange(SAMPLES), codes]),
                  fmt="%d", delimiter=",", header="sample,code", comments="")
    bins = numpy.arange(power_db.size)
    numpy.savetxt(folder / "model_sine_spectrum.csv",
                  numpy.column_stack([bins / SAMPLES / (PERIOD_NS * 1e-9), power_db]),
                  fmt="%.6g", delimiter=",", header="frequency_hz,power_db", comments="")
    log(f"sine at {frequency / 1e6:.3f} MHz, {cycles} cycles in {SAMPLES} samples, "
        f"codes {codes.min()} to {codes.max()}")

    # same sine at lower frequencies
    started = time.monotonic()
    records = [(cycles, codes)] + [(other, sine_codes(binary, folder, sine, other, f"_{other}"))
                                   for other in SWEEP_CYCLES]
    log(f"{len(SWEEP_CYCLES)} more sine runs in {time.monotonic() - started:.0f} s")
    frequency_table(records, folder / "model_frequency.csv", log)

    print(f"trim_code = {code}")
    print(f"cal_error_lsb = {cal_error:.4f}")
    print(f"startup_us = {startup_us:.3f}")
    print(f"agreement_lsb = {agreement:.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"raw_mid_error_mv = {1e3 * raw_error:.3f}")
    print(f"raw_mid_error_lsb = {raw_error / raw_lsb:.4f}")
    print(f"lsb_mv = {1e3 * lsb:.3f}")
    print(f"noise_uv = {1e6 * runs['noise']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, spice.SimulationError, subprocess.TimeoutExpired) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
