# ----------------------------------------------------------------------------
# bench_bank_dc.py : bank DC transfer after the trim search
# ----------------------------------------------------------------------------
"""Command bench bank_dc: the search's rule on the transistor LDO and bank,
then a DC sweep of LDO, bank and encoder at the code that it found."""
import os
import sys

import numpy

from bamtiq import measure, search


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
    print(f"mid_error_mv = {1e3 * (levels[7] - float(os.environ['SIGNOFF_VREF'])):.3f}")
    print(f"missing_codes = {measure.missing_codes(sweep['codes'], search.LEVELS)}")
    print(f"nonmonotonic_steps = {measure.nonmonotonic_steps(sweep['codes'])}")
    for k, level in enumerate(levels, start=1):
        print(f"transition {k} at {level:.5f} V", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
