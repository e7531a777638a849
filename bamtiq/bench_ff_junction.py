# ----------------------------------------------------------------------------
# bench_ff_junction.py : flip-flop row junction forward bias
# ----------------------------------------------------------------------------
"""Command bench ff_junction.

The clock buffer clocks the flip-flop row and encoder at 100 MHz, as in the
macro. Copies of the bank's output stages, read from its netlist, drive the
row through 200 ohm from their own rail, run once at 1.08 V and once at
1.32 V. The codes change once early in each cycle and once late in each
cycle, and some are held for several cycles. Every junction of the row and of the encoder is
checked from the third clock edge on, with the method of the whole bench.
"""
import re
import sys

from bamtiq import corners, spice, stress
from bamtiq.bench_overrange import windowed
from bamtiq.measure import MeasurementError
from bamtiq.search import signoff_inputs

PERIOD = 10e-9
EDGE = 50e-12
FIRST_RISE = 5e-9
DATA_EDGE = 50e-12
RAILS = (1.08, 1.32)
SETTLE = 2
LEVELS = 15

# codes of each pass, one a cycle, and when they change after the rising edge
CODES = [0, 15, 7, 8, 1, 14, 6, 9, 2, 13, 5, 10, 3, 12, 4, 11, 0, 0, 15, 15, 0]
OFFSETS = (1.5e-9, 9.0e-9)

BANK = corners.ROOT / "netlist" / "tiq_bank.spice"
# xn<k>b t<k> x<k> vss vss sg13_lv_nmos w=... $ restoring stage
STAGE_LINE = re.compile(r"^x([np])(\d+)b\s+t(\d+)\s+x(\d+)\s+\S+\s+\S+\s+(sg13_lv_[np]mos)\s+([^$]*)",
                        re.IGNORECASE)

ROW_NODES = (" ".join(f"t{k}" for k in range(1, LEVELS + 1)) + " b0 b1 b2 b3 ck ckb "
             + " ".join(f"q{k}" for k in range(1, LEVELS + 1)) + " d0 d1 d2 d3 t8out vdd 0")
OPTIONS = ".option method=trap itl1=500 itl2=200 rshunt=1e12"


def output_stages(text):
    """(model, parameters) of each comparator's restoring NMOS and PMOS.

    The bench copies the bank's own second stages, so that their edges
    follow the sized bank.
    """
    stages = {}
    for line in text.splitlines():
        match = STAGE_LINE.match(line.strip())
        if not match:
            continue
        kind, index = match.group(1).lower(), int(match.group(2))
        if int(match.group(3)) != index or int(match.group(4)) != index:
            raise MeasurementError(f"restoring stage {index} on another comparator's nodes: {line}")
        if not match.group(5).lower().endswith(f"_{kind}mos"):
            raise MeasurementError(f"restoring stage {index} with the wrong device: {line}")
        if kind in stages.setdefault(index, {}):
            raise MeasurementError(f"restoring stage {index} has two {kind}MOS")
        stages[index][kind] = (match.group(5), match.group(6).strip())
    if sorted(stages) != list(range(1, LEVELS + 1)):
        raise MeasurementError(f"the bank netlist holds restoring stages {sorted(stages)}, "
                               f"not 1 to {LEVELS}")
    for index, pair in stages.items():
        if set(pair) != {"n", "p"}:
            raise MeasurementError(f"restoring stage {index} lacks a device")
    return [stages[index] for index in range(1, LEVELS + 1)]


def schedule():
    """(time, code) of every code change, and the time the run ends."""
    changes = []
    cycle = 0
    for offset in OFFSETS:
        for code in CODES:
            changes.append((FIRST_RISE + (SETTLE + cycle) * PERIOD + offset, code))
            cycle += 1
    return changes, FIRST_RISE + (SETTLE + cycle + 2) * PERIOD


def input_wave(bit, rail, changes):
    """PWL of the input of the bank stage that drives t<bit>.

    A stage inverts, so its input is low while the code is at or above bit.
    """
    level = lambda code: 0.0 if code >= bit else rail
    points = [f"0 {level(changes[0][1]):g}"]
    previous = changes[0][1]
    for time, code in changes[1:]:
        points.append(f"{time - DATA_EDGE / 2:.5g} {level(previous):g}")
        points.append(f"{time + DATA_EDGE / 2:.5g} {level(code):g}")
        previous = code
    return " ".join(points)


def deck(header, netlist, rail, changes, stop, saves, bank_stages):
    stages = []
    for bit, stage in enumerate(bank_stages, start=1):
        (nmos, nsize), (pmos, psize) = stage["n"], stage["p"]
        stages.append(f"vu{bit} u{bit}_source 0 pwl({input_wave(bit, rail, changes)})\n"
                      f"ru{bit} u{bit}_source u{bit} 200\n"
                      f"xsn{bit} t{bit} u{bit} 0 0 {nmos} {nsize}\n"
                      f"xsp{bit} t{bit} u{bit} vt vt {pmos} {psize}\n"
                      f"cw{bit} t{bit} 0 3f")
    captured = " ".join(f"q{k}" for k in range(1, LEVELS + 1))
    loads = "\n".join(f"xload_{pin} load_{pin} {pin} vdd 0 sg13g2_inv_1"
                      for pin in ("d0", "d1", "d2", "d3", "t8out"))
    return f"""* flip-flop row on the clock buffer, bank rail {rail} V
{header}
{netlist}
vdd vdd 0 {{vdd}}
vvt vt 0 {rail}
vclk_source clk_source 0 pulse(0 {{vdd}} {FIRST_RISE - EDGE / 2:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})
rclk clk_source clk 50
xclock clk ck ckb vdd 0 clkgen
* track-and-hold clock gates and top wires, estimate
cthck ck 0 35f
cthckb ckb 0 55f
cck ck 0 20f
cckb ckb 0 20f
* copies of the bank's output stages and their wires to the row
{chr(10).join(stages)}
xrow {ROW_NODES} ff_row
xenc {captured} b0 b1 b2 b3 vdd 0 encoder
{loads}
{OPTIONS}
.save {' '.join(sorted(saves))}
.tran 20p {stop:g}
.end
"""


def main():
    header, netlist, folder = signoff_inputs()
    table = stress.subcircuits(netlist)
    for cell in ("ff_row", "encoder", "clkgen"):
        if cell not in table:
            raise SystemExit(f"the netlist holds no subcircuit {cell}")
    nodes = ROW_NODES.split()
    if len(nodes) != len(table["ff_row"][0]):
        raise MeasurementError(f"ff_row has {len(table['ff_row'][0])} ports, the bench gives {len(nodes)}")
    devices = list(stress.flatten(table, "ff_row", "xrow.", dict(zip(table["ff_row"][0], nodes))))
    captured = [f"q{k}" for k in range(1, LEVELS + 1)] + ["b0", "b1", "b2", "b3", "vdd", "0"]
    if len(captured) != len(table["encoder"][0]):
        raise MeasurementError(f"encoder has {len(table['encoder'][0])} ports, the bench gives {len(captured)}")
    coder = list(stress.flatten(table, "encoder", "xenc.", dict(zip(table["encoder"][0], captured))))
    saves = {f"v({node})" for *_, nodes in devices + coder for node in nodes if node != "0"}
    changes, stop = schedule()
    try:
        bank_stages = output_stages(BANK.read_text())
    except OSError as failure:
        raise SystemExit(f"the bank netlist cannot be read: {failure}")

    worst = None
    worst_coder = None
    for rail in RAILS:
        name = f"ff_junction_{int(round(rail * 100))}"
        raw, _ = spice.run(deck(header, netlist, rail, changes, stop, saves, bank_stages),
                           folder, name, timeout=900)
        data = windowed(spice.read_raw(raw), FIRST_RISE + SETTLE * PERIOD, stop)
        found = stress.forward(devices, data)
        # the five worst devices, for the log
        ranked = sorted(((stress.forward([device], data)[0], device[0]) for device in devices),
                        reverse=True)
        print(f"rail {rail} V: " + ", ".join(f"{path} {volts:.3f} V" for volts, path in ranked[:5]),
              file=sys.stderr)
        for part in ("ff_tiq", "ff_code"):
            # the row's own t8 buffer belongs to neither
            chosen = [d for d in devices if d[0].startswith("xrow.xt" if part == "ff_tiq" else "xrow.xd")]
            if not chosen:
                raise MeasurementError(f"no device of {part} found")
            volts, path = stress.forward(chosen, data)
            print(f"rail {rail} V: {part} {volts:.3f} V at {path}", file=sys.stderr)
        if worst is None or found[0] > worst[0]:
            worst = found
        coded = stress.forward(coder, data)
        print(f"rail {rail} V: encoder {coded[0]:.3f} V at {coded[1]}", file=sys.stderr)
        if worst_coder is None or coded[0] > worst_coder[0]:
            worst_coder = coded
    print(f"worst junction {worst[1]}, of the encoder {worst_coder[1]}", file=sys.stderr)
    print(f"forward_bias_v = {worst[0]:.4f}")
    print(f"encoder_forward_bias_v = {worst_coder[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
