# ----------------------------------------------------------------------------
# bench_bank_dc.py : bank DC transfer after the trim search
# ----------------------------------------------------------------------------
"""Command bench bank_dc: the search's rule on the transistor LDO and bank,
then a DC sweep of LDO, bank and encoder at the code that it found. A narrow
sweep at the reset code gives the raw mid-scale error before trim."""
import os
import sys

import numpy

from bamtiq import measure, search, spice

RESET_CODE = 16
RAW_SPAN = 0.15
RAW_STEP = 0.002


def raw_middle(header, netlist, folder, vref):
    """T8 at the reset code, where t8 crosses half the rail."""
    sweep = f".dc vin_source {vref - RAW_SPAN:.4f} {vref + RAW_SPAN:.4f} {RAW_STEP}"
    deck = search.rail_deck(header, netlist, RESET_CODE, sweep, ["v(in)", "v(t8)", "v(vtiq)"],
                            options="rshunt=1e10")
    raw, _ = spice.run(deck, folder, "raw_middle")
    data = spice.read_raw(raw)
    rail = float(numpy.mean(numpy.real(data["v(vtiq)"])))
    return measure.rising_crossing(numpy.real(data["v(in)"]), numpy.real(data["v(t8)"]), 0.5 * rail)


def main():
    header, netlist, folder = search.signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    code = search.trim_search(header, netlist, folder, log=lambda text: print(text, file=sys.stderr))
    sweep = search.transfer(header, netlist, folder, code, vdd)
    print(f"sweep points between levels dropped: {sweep['dropped']}", file=sys.stderr)
    levels = measure.transitions(sweep["inputs"], sweep["codes"], search.LEVELS)

    # transfer for the datasheet plot
    numpy.savetxt(folder / "bank_dc.csv", numpy.column_stack([sweep["inputs"], sweep["codes"]]),
                  fmt="%.6f %d", header="input_v code")
    result = measure.linearity(levels)
    print(f"trim_code = {code}")
    print(f"rail_v = {sweep['rail'].mean():.5f}")
    print(f"dnl_lsb = {result['dnl']:.4f}")
    print(f"inl_lsb = {result['inl']:.4f}")
    print(f"full_scale_vpp = {result['full_scale']:.5f}")
    print(f"min_code_width_lsb = {result['min_code_width']:.4f}")
    vref = float(os.environ["SIGNOFF_VREF"])
    raw = raw_middle(header, netlist, folder, vref)
    print(f"mid_error_mv = {1e3 * (levels[7] - vref):.3f}")
    print(f"raw_mid_error_mv = {1e3 * (raw - vref):.3f}")
    print(f"raw_mid_error_lsb = {(raw - vref) / result['lsb']:.4f}")
    print(f"missing_codes = {measure.missing_codes(sweep['codes'], search.LEVELS)}")
    print(f"nonmonotonic_steps = {measure.nonmonotonic_steps(sweep['codes'])}")
    for k, level in enumerate(levels, start=1):
        print(f"transition {k} at {level:.5f} V", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
