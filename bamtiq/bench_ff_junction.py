# ----------------------------------------------------------------------------
# bench_ff_junction.py : flip-flop row junction forward bias
# ----------------------------------------------------------------------------
"""Command bench ff_junction.

The clock buffer clocks the flip-flop row and encoder at 100 MHz, as in the
macro. Copies of the bank's output stages drive the row through 200 ohm
from their own rail, run once at 1.08 V and once at 1.32 V. The codes
change once early in each cycle and once late in each cycle, and some are
held for several cycles. Every junction of the row and of the encoder is
checked from the third clock edge on, with the method of the whole bench.
"""
import sys

from bamtiq import spice, stress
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

# second-stage widths of the bank, wn and wp in um
STAGES = [
    (3.20, 0.60), (2.22, 0.70), (1.57, 0.82), (1.14, 0.98), (0.85, 1.18),
    (0.66, 1.47), (0.52, 1.87), (0.41, 2.38), (0.34, 3.26), (0.28, 4.55),
    (0.23, 6.28), (0.19, 9.86), (0.16, 16.92), (0.15, 35.85), (0.15, 90.28),
]

ROW_NODES = (" ".join(f"t{k}" for k in range(1, LEVELS + 1)) + " b0 b1 b2 b3 ck ckb "
             + " ".join(f"q{k}" for k in range(1, LEVELS + 1)) + " d0 d1 d2 d3 t8out vdd 0")
OPTIONS = ".option method=trap itl1=500 itl2=200 rshunt=1e12"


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


def deck(header, netlist, rail, changes, stop, saves):
    stages = []
    for bit, (wn, wp) in enumerate(STAGES, start=1):
        stages.append(f"vu{bit} u{bit}_source 0 pwl({input_wave(bit, rail, changes)})\n"
                      f"ru{bit} u{bit}_source u{bit} 200\n"
                      f"xsn{bit} t{bit} u{bit} 0 0 sg13_lv_nmos w={wn}u l=0.50u ng=1 "
                      f"ad={wn * 0.34:.4f}p as={wn * 0.34:.4f}p pd={2 * wn + 0.68:.2f}u ps={2 * wn + 0.68:.2f}u\n"
                      f"xsp{bit} t{bit} u{bit} vt vt sg13_lv_pmos w={wp}u l=0.50u ng=1 "
                      f"ad={wp * 0.34:.4f}p as={wp * 0.34:.4f}p pd={2 * wp + 0.68:.2f}u ps={2 * wp + 0.68:.2f}u\n"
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

    worst = None
    worst_coder = None
    for rail in RAILS:
        name = f"ff_junction_{int(round(rail * 100))}"
        raw, _ = spice.run(deck(header, netlist, rail, changes, stop, saves), folder, name, timeout=900)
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
