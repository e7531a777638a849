# ----------------------------------------------------------------------------
# search.py : transistor trim search and bank DC transfer
# ----------------------------------------------------------------------------
"""The start-up search's rule, run on the transistor LDO and bank.

The search tests the five trim bits from the MSB. It sets a bit, and keeps it
when the mid-scale comparator reads 1 (vref above T8, so the rail must rise).
The logic averages 8 samples a step. A DC operating point has no noise, so
one reading a step is the same decision here.
"""
import os
from pathlib import Path

import numpy

from bamtiq import measure, spice

BITS = 5
LEVELS = 15
SOURCE_OHMS = 100
SWEEP_START = 0.15
SWEEP_STOP = 1.05
SWEEP_STEP = 0.001
MAX_GAP = 0.003


def signoff_inputs():
    """Header and cell netlist that signoff hands a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through signoff") from None
    return header, netlist, folder


def trim_sources(code):
    lines = []
    for bit in range(BITS):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit}_source 0 {level}")
        lines.append(f"rtrim{bit} trim{bit}_source trim{bit} 200")
    return "\n".join(lines)


def rail_deck(header, netlist, code, analysis, saves, extra="", options=""):
    """LDO and bank, with the bank input on a 100 ohm source.

    The default 50 iterations a sweep point stalled at one point of some
    mismatch samples at ss_cold, so the limits are raised.
    """
    return f"""* bank and rail at trim {code}
{header}
{netlist}
vdd vdd 0 {{vdd}}
vddio vddio 0 {{vddio}}
vref_source vref_source 0 {{vref}}
rref vref_source vref {SOURCE_OHMS}
vin_source vin_source 0 {{vref}}
rin vin_source in {SOURCE_OHMS}
{trim_sources(code)}
xldo vref trim0 trim1 trim2 trim3 trim4 vtiq vtiq_ok vdd vddio 0 ldo
xbank in {' '.join(f't{k}' for k in range(1, LEVELS + 1))} vtiq 0 tiq_bank
{extra}
.option itl1=500 itl2=200 {options}
.save {' '.join(saves)}
{analysis}
.end
"""


def read_middle(header, netlist, folder, code):
    deck = rail_deck(header, netlist, code, ".op", ["v(t8)", "v(vtiq)", "v(vdd)"])
    raw, _ = spice.run(deck, folder, f"search_{code:02d}")
    data = spice.read_raw(raw)
    t8 = float(numpy.real(data["v(t8)"][0]))
    rail = float(numpy.real(data["v(vtiq)"][0]))
    return t8, rail


def trim_search(header, netlist, folder, log=print):
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        t8, rail = read_middle(header, netlist, folder, trial)
        keep = t8 > 0.5 * rail
        log(f"search: trial {trial:2d} rail {rail:.4f} V t8 {t8:.3f} V -> {'keep' if keep else 'clear'}")
        if keep:
            code = trial
    return code


def transfer(header, netlist, folder, code, vdd):
    """DC sweep of LDO, bank and encoder at one trim code."""
    extra = ("xencoder " + " ".join(f"t{k}" for k in range(1, LEVELS + 1))
             + " b0 b1 b2 b3 vdd 0 encoder")
    sweep = f".dc vin_source {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}"
    # At ss_cold one point of the sweep near a middle transition failed in 10
    # of 30 mismatch samples, one of them even with 1000 iterations. 10 Gohm
    # from each node let it converge. It moved the rail by 0.2 mV, and left
    # every transition of the sample compared on the same 1 mV step.
    saves = ["v(b0)", "v(b1)", "v(b2)", "v(b3)", "v(in)", "v(vtiq)", "i(vddio)", "i(vdd)"]
    deck = rail_deck(header, netlist, code, sweep, saves, extra, "rshunt=1e10")
    raw, _ = spice.run(deck, folder, "transfer")
    data = spice.read_raw(raw)
    levels = [numpy.real(data[f"v(b{n})"]) for n in range(4)]
    inputs, codes, dropped = measure.settled_codes(numpy.real(data["v(in)"]), levels, vdd,
                                                   MAX_GAP)
    return {
        "inputs": inputs,
        "codes": codes,
        "dropped": dropped,
        "rail": numpy.real(data["v(vtiq)"]),
        "supply_current": -numpy.real(data["i(vddio)"]),
    }
