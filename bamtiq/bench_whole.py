# ----------------------------------------------------------------------------
# bench_whole.py : whole macro converting a full-scale sine
# ----------------------------------------------------------------------------
"""Command bench whole.

The trim code is the one that the model's search chooses at the corner, from
the same block runs as the model bench. The bank's own DC transitions at
that code are the reference for every output code. The
transient starts in calibration (sel_ref high, the rail settled by the
operating point), hands over to the sine, and runs the conversions.
"""
import argparse
import os
import sys
import time

import numpy

from bamtiq import corners, measure, model, search, spice, stress
from bamtiq.bench_overrange import nodesets, operating_point, windowed

PERIOD = 10e-9
EDGE = 50e-12
HANDOVER = 20e-9
SINE_HZ = 2e6
READ_BEFORE_CAPTURE = 0.2e-9


def at(t, wave, instants):
    return numpy.interp(instants, t, wave)


# The clock starts high, in track, because the hold node has no DC path in
# hold and the operating point then fails to converge. reltol 1e-3 keeps the
# run inside its time budget; held voltages agreed with 1e-4 and gear within
# 0.25 mV over a 70 ns run. At ss_cold the operating point needs the same
# raised iteration limits as the rail decks of the search.
#
# With the switch's isolated well in place the operating point failed at
# ss_cold through gmin and source stepping. A separate operating point in
# gear with a shunt from every node converges, and its nodes seed the run,
# which keeps 1 Tohm so that no dynamic node of the flip-flops leaks away.
# 1 Gohm failed at tt on code 17, where 100 Mohm converged, so the shunts
# are tried in that order.
#
# At ss_cold that operating point also found a second state of the input
# path, its select rail at 1.67 V and the mux's select low under sel_ref
# high, from which the transient took about 2 us to recover. The input path,
# clock buffer and bank on a rail source are solved first, as overrange
# does, and their nodes seed the whole macro.
SEED_OPTIONS = ".option method=gear reltol=1e-3 itl1=500 itl2=200 rshunt={shunt:g}"
# sel_ref is high in the seed, so the select rail and its latch start in
# that state. On commit 5c3bf52 the input path's own operating point at
# ss_cold settled with the select rail at 1.68 V and the select low.
SELECT_SEEDS = (".nodeset v(xdut.xinput.srail)=2.64 v(xdut.xinput.lsout1)=0 "
                "v(xdut.xinput.lsout2)=2.64 v(xdut.xinput.selh)=2.64 v(xdut.xinput.selhb)=0")
SEED_SHUNTS = (1e8, 1e9)
# The input path's operating point at ss_cold settled in the select rail's
# second state with 1e8, 1e9 and 1e10 ohm shunts on commit bb76654. A first
# operating point holds the rail at its design value of 4.4 x vref through
# a source on its node, and seeds a second without it, which each shunt
# then tries in turn until the select checks out.
INPUT_SHUNTS = (1e8, 1e10, 1e9)
SELECT_RAIL_RATIO = 4.4
RAIL_LINE = "xrail vref trim0 trim1 trim2 trim3 trim4 vtiq vtiq_ok vdd vddio vss ldo"
SELECT_SHARE = 0.8
# The select rail is 4.4 x vref, 2.64 V. Its second state sits near 1.6 V,
# where the select can still stand high on it.
SELECT_RAIL_MIN = 2.2


def input_path_top(top, rail):
    """The macro with its LDO replaced by a rail source and no capture."""
    if RAIL_LINE not in top:
        raise SystemExit("the top level has no LDO line to replace")
    lines = top.replace(RAIL_LINE, f"vrail vtiq vss {rail:.5f}\nrok vtiq_ok vss 1meg").splitlines()
    kept, dropping = [], False
    for line in lines:
        if line.startswith(("xcapture", "xencode")):
            dropping = True
            continue
        if dropping and line.startswith("+"):
            continue
        dropping = False
        kept.append(line)
    return "\n".join(kept)


def check_select(text):
    """The mux's select must sit high on its rail while sel_ref is high."""
    values = {node.lower(): value for node, value in operating_point(text).items()}
    try:
        rail = values["v(xdut.xinput.srail)"]
        select = values["v(xdut.xinput.selh)"]
    except KeyError as missing:
        raise SystemExit(f"the operating point holds no {missing}") from None
    if select < SELECT_SHARE * rail:
        raise SystemExit(f"the operating point left the select at {select:.3f} V "
                         f"on a {rail:.3f} V rail under sel_ref high")
    if rail < SELECT_RAIL_MIN:
        raise SystemExit(f"the operating point left the select rail at {rail:.3f} V")
    return rail, select


RUN_OPTIONS = ".option method=trap reltol=1e-3 itl1=500 itl2=200 rshunt=1e12"
HELD_PREFIXES = ("v(xdut.xinput.", "v(xdut.hold)")
CLAMP_HEADROOM = 0.3


def held_and_seeded(text):
    """.ic lines for the input path's nodes, .nodeset lines for the rest.

    The clamp gate charges its 7.4 pF through 0.5 uA and the hold node has
    no DC path in the hold phase. With nodesets alone Newton found no
    foothold at ss_cold, and ngspice fell back without a word to a
    transient operating point that left the clamp gate at 1.07 V. Held at
    the seed's values, the input path keeps its state and the rest solves.
    """
    held, seeded = [], []
    for node, value in operating_point(text).items():
        if node.lower().startswith(HELD_PREFIXES):
            held.append(f".ic {node}={value:.6g}")
        else:
            seeded.append(f".nodeset {node}={value:.6g}")
    if not held:
        raise SystemExit("the operating point holds no node of the input path")
    return "\n".join(held + seeded)


def check_clamp(data):
    """The clamp gate must start well above vlow, as the seed put it."""
    try:
        gate = float(numpy.real(data["v(xdut.xinput.vgc)"][0]))
        low = float(numpy.real(data["v(xdut.xinput.vlow)"][0]))
    except KeyError as missing:
        raise SystemExit(f"the run saved no {missing}") from None
    if gate < low + CLAMP_HEADROOM:
        raise SystemExit(f"the run started with the clamp gate at {gate:.3f} V, "
                         f"{gate - low:+.3f} V from vlow")
    return gate, low


def transient_deck(header, netlist, top, code, mid, amplitude, analysis, extra="", frequency=SINE_HZ):
    loads = "\n".join(f"xload_{pin} load_{pin} {pin} vdd 0 sg13g2_inv_1"
                      for pin in ("d0", "d1", "d2", "d3", "t8", "vtiq_ok"))
    return f"""* whole macro at trim {code}
{header}
{netlist}
{top}
vdd vdd 0 {{vdd}}
vddio vddio 0 {{vddio}}
vref_source vref_source 0 {{vref}}
rref vref_source vref {search.SOURCE_OHMS}
vin_source vin_source 0 sin({mid:.6f} {amplitude:.6f} {frequency:.9g} {HANDOVER:g})
rin vin_source vin {search.SOURCE_OHMS}
vclk_source clk_source 0 pulse({{vdd}} 0 {PERIOD / 2:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})
rclk clk_source clk 50
vsel_source sel_source 0 pwl(0 {{vdd}} {HANDOVER:g} {{vdd}} {HANDOVER + 0.1e-9:g} 0)
rsel sel_source sel_ref 200
{search.trim_sources(code)}
xdut vin vref clk sel_ref trim0 trim1 trim2 trim3 trim4 d0 d1 d2 d3 t8 vtiq_ok vdd vddio 0 bamtiq
{loads}
{extra}
{analysis}
.end
"""


def prepare(header, netlist, folder, vdd, log):
    """Trim code from the model's search, the bank's DC transitions there, and the sine."""
    code = model.search_code(header, netlist, folder, log=log)
    sweep = search.transfer(header, netlist, folder, code, vdd)
    levels = measure.transitions(sweep["inputs"], sweep["codes"], search.LEVELS)
    linear = measure.linearity(levels)
    return {
        "code": code,
        "levels": levels,
        "lsb": linear["lsb"],
        "mid": 0.5 * (levels[0] + levels[-1]),
        "amplitude": 0.5 * linear["full_scale"],
        "rail": float(sweep["rail"].mean()),
        "top": (corners.ROOT / "netlist" / "bamtiq.spice").read_text(),
    }


def seeds(header, netlist, folder, setup, log, frequency=SINE_HZ):
    """Operating point of the input path, then of the macro, as .ic and .nodeset lines."""
    code, mid, amplitude, top = setup["code"], setup["mid"], setup["amplitude"], setup["top"]
    input_top = input_path_top(top, setup["rail"])
    held_rail = f"vselect_seed xdut.xinput.srail 0 {SELECT_RAIL_RATIO * model.header_value(header, 'vref'):.4f}"
    spice.run(transient_deck(header, netlist, input_top, code, mid, amplitude,
                             ".control\nop\nwrnodev select_op.ic\n.endc",
                             f"{SELECT_SEEDS}\n{held_rail}\n{SEED_OPTIONS.format(shunt=INPUT_SHUNTS[0])}",
                             frequency),
              folder, "select_op", timeout=900)
    try:
        select_seeds = nodesets((folder / "select_op.ic").read_text())
    except OSError as failure:
        raise SystemExit(f"the held select rail's operating point file cannot be read: {failure}")
    seed_analysis = ".control\nop\nwrnodev input_op.ic\n.endc"
    for attempt, shunt in enumerate(INPUT_SHUNTS, start=1):
        spice.run(transient_deck(header, netlist, input_top, code, mid, amplitude, seed_analysis,
                                 f"{select_seeds}\n{SEED_OPTIONS.format(shunt=shunt)}", frequency),
                  folder, "input_op", timeout=900)
        try:
            input_text = (folder / "input_op.ic").read_text()
        except OSError as failure:
            raise SystemExit(f"the input path's operating point file cannot be read: {failure}")
        try:
            check_select(input_text)
            break
        except SystemExit as refusal:
            log(f"input path's operating point with {shunt:g} ohm shunts: {refusal}")
            if attempt == len(INPUT_SHUNTS):
                raise
    input_seeds = nodesets(input_text)
    seed_analysis = ".control\nop\nwrnodev whole_op.ic\n.endc"
    for attempt, shunt in enumerate(SEED_SHUNTS, start=1):
        try:
            spice.run(transient_deck(header, netlist, top, code, mid, amplitude, seed_analysis,
                                     f"{input_seeds}\n{SEED_OPTIONS.format(shunt=shunt)}", frequency),
                      folder, "whole_op", timeout=900)
            log(f"seed operating point converged with {shunt:g} ohm shunts")
            break
        except spice.SimulationError as failure:
            log(f"seed operating point with {shunt:g} ohm shunts: {failure}")
            if attempt == len(SEED_SHUNTS):
                raise
    try:
        point_text = (folder / "whole_op.ic").read_text()
    except OSError as failure:
        raise SystemExit(f"the operating point file cannot be read: {failure}")
    rail, select = check_select(point_text)
    log(f"select {select:.3f} V on a {rail:.3f} V select rail at the operating point")
    return held_and_seeded(point_text)


def conversion_edges(t, data, vdd, first, conversions):
    """Sampling edges after first, the capture edge of each, and its read instant."""
    clock = numpy.real(data["v(xdut.ck)"])
    falls = measure.edge_times(t, clock, 0.5 * vdd, falling=True)
    rises = measure.edge_times(t, clock, 0.5 * vdd, falling=False)
    samples = falls[falls > first][:conversions]
    if samples.size != conversions:
        raise SystemExit(f"only {samples.size} sampling edges after {first:g} s")
    captures = numpy.array([rises[rises > s][0] for s in samples])
    reads = captures + 1.5 * PERIOD
    if reads[-1] > t[-1]:
        raise SystemExit("the run ends before the last code is read")
    return samples, captures, reads


def read_codes(t, data, reads, vdd):
    bits = [measure.codes_from_levels(at(t, numpy.real(data[f"v(d{n})"]), reads), vdd)
            for n in range(4)]
    return measure.code_from_bits(bits)


def rail_disturbance(t, rail, window):
    """Peak distance of the rail from its own mean over the window."""
    span = t[window]
    rail = rail[window]
    return numpy.max(numpy.abs(rail - numpy.trapezoid(rail, span) / (span[-1] - span[0])))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--conversions", type=int, default=256)
    arguments = parser.parse_args(argv)
    header, netlist, folder = search.signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = lambda text: print(text, file=sys.stderr)

    setup = prepare(header, netlist, folder, vdd, log)
    code, levels, lsb, top = setup["code"], setup["levels"], setup["lsb"], setup["top"]
    mid, amplitude = setup["mid"], setup["amplitude"]
    table = stress.subcircuits(netlist + "\n" + top)
    devices = list(stress.flatten(table, "bamtiq", "xdut.", {
        port: port for port in table["bamtiq"][0]} | {"vss": "0"}))
    saves = {f"v({node})" for *_, nodes in devices for node in nodes if node != "0"}
    saves |= {"v(xdut.ck)", "v(xdut.hold)", "v(xdut.vtiq)", "v(vin_source)", "v(sel_ref)",
              "v(xdut.xinput.vgc)", "v(xdut.xinput.vlow)",
              "v(d0)", "v(d1)", "v(d2)", "v(d3)", "i(vdd)", "i(vddio)"}
    stop = HANDOVER + (arguments.conversions + 4) * PERIOD

    started = time.monotonic()
    initial = seeds(header, netlist, folder, setup, log)
    analysis = f".save {' '.join(sorted(saves))}\n.tran 0.2n {stop:g}"
    raw, _ = spice.run(transient_deck(header, netlist, top, code, mid, amplitude, analysis,
                                      f"{initial}\n{RUN_OPTIONS}"),
                       folder, "whole", timeout=3600)
    data = spice.read_raw(raw)
    log(f"transient: {len(data['time'])} points in {time.monotonic() - started:.0f} s of wall time")
    gate, low = check_clamp(data)
    log(f"clamp gate {gate:.3f} V against vlow {low:.3f} V at the start")
    t = numpy.real(data["time"])

    samples, captures, reads = conversion_edges(t, data, vdd, HANDOVER + PERIOD, arguments.conversions)
    held = at(t, numpy.real(data["v(xdut.hold)"]), captures - READ_BEFORE_CAPTURE)
    source = at(t, numpy.real(data["v(vin_source)"]), samples)
    expected = numpy.searchsorted(levels, held)
    codes = read_codes(t, data, reads, vdd)
    error = numpy.abs(codes - expected)

    window = (t >= samples[0]) & (t <= reads[-1])
    power = (vdd * -numpy.real(data["i(vdd)"]) + float(os.environ["SIGNOFF_VDDIO"])
             * -numpy.real(data["i(vddio)"]))
    span = t[window]
    power_mean = numpy.trapezoid(power[window], span) / (span[-1] - span[0])
    disturbance = rail_disturbance(t, numpy.real(data["v(xdut.vtiq)"]), window)
    # Stress is taken from the hand-over on. Before the first clock edges the
    # inner nodes of the flip-flops' clocked stacks, which no device drives
    # at the operating point, hold what it left (2.1 V on one at ff_hot).
    converting = windowed(data, HANDOVER, t[-1])
    worst = stress.worst(devices, converting)
    forward = stress.forward(devices, converting)

    log(f"codes off by one: {int(numpy.count_nonzero(error == 1))} of {error.size}")
    for n in numpy.nonzero(error >= 1)[0][:20]:
        log(f"sample {n}: held {held[n]:.4f} V expected {expected[n]} read {codes[n]}")
    log(f"worst lv device {worst['lv'][1]}, worst hv device {worst['hv'][1]}, "
        f"worst junction {forward[1]}")
    print(f"trim_code = {code}")
    print(f"max_code_error_lsb = {int(error.max())}")
    print(f"codes_off_by_one = {int(numpy.count_nonzero(error == 1))}")
    print(f"held_error_lsb = {numpy.max(numpy.abs(held - source)) / lsb:.4f}")
    print(f"codes_seen = {len(set(int(c) for c in codes))}")
    print(f"power_mw = {1e3 * power_mean:.4f}")
    print(f"vtiq_disturbance_mv = {1e3 * disturbance:.3f}")
    print(f"lv_stress_v = {worst['lv'][0]:.4f}")
    print(f"hv_stress_v = {worst['hv'][0]:.4f}")
    print(f"forward_bias_v = {forward[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
