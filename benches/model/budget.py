#!/usr/bin/env python3
"""Error budget at 27 C from a model parameter set: budget.py PARAMS.svh"""

import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "spice"))
import meesa_units as units  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# kit's MIM mismatch, 2.8 % over the square root of a unit's area in um2, on a 3.2 um square
UNIT_MISMATCH = 0.028 / 3.2

PARAMETER = re.compile(r"^\s*localparam\s+real\s+(\w+)\s*=\s*(\S+?)\s*;\s*$")
NEEDED = ("T0_C", "LN_IS0", "XTI", "EG_V", "UNIT_UA0", "RATIO_A0", "C1_FF", "C2_FF", "C34_FF",
          "CXO_FF", "CX_FF", "VCM_V0", "QAZ_FC0", "A0_DB0", "HOLD_STEP_MV0")


def read_parameters(text):
    parameters = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("//"):
            continue
        match = PARAMETER.match(line)
        if not match:
            raise ValueError(f"unparsed line {line.strip()!r}")
        parameters[match.group(1)] = float(match.group(2))
    missing = [name for name in NEEDED if name not in parameters]
    if missing:
        raise ValueError("no " + ", ".join(missing))
    return parameters


def terms(p):
    """Each source's share of VREF at 27 C and the nominal supply, in mV"""
    thermal = BOLTZMANN * (p["T0_C"] + KELVIN) / CHARGE
    vbe_high = thermal * (math.log(8e-6 * p["UNIT_UA0"]) - p["LN_IS0"])
    delta = thermal * math.log(8.0 * p["RATIO_A0"])
    c1, c2, c34 = p["C1_FF"], p["C2_FF"], p["C34_FF"]

    # whole units of one mean size against the extracted capacitances seen from X
    unit = (c1 + c2 + c34) / (units.C1 + units.C2 + units.C3 + units.C4)
    whole = (units.C1 * delta + units.C2 * vbe_high) / (units.C3 + units.C4)
    extracted = (c1 * delta + c2 * vbe_high) / c34
    vref = extracted

    # random, from the kit's mismatch: every unit independent
    random = math.sqrt((c1 * delta / c34) ** 2 / units.C1 + (c2 * vbe_high / c34) ** 2 / units.C2
                       + vref ** 2 / (units.C3 + units.C4)) * UNIT_MISMATCH

    gain = 10 ** (p["A0_DB0"] / 20)
    loading = p["CX_FF"] / (c34 * gain)
    return {
        "vbe_high_mv": vbe_high * 1e3,
        "delta_vbe_mv": delta * 1e3,
        "unit_ff": unit,
        "ratio_systematic_mv": (extracted - whole) * 1e3,
        "ratio_sigma_mv": random * 1e3,
        "current_ratio_mv": c1 / c34 * thermal * math.log(p["RATIO_A0"]) * 1e3,
        "az_injection_mv": -p["QAZ_FC0"] / c34 * 1e3,
        "hold_step_mv": p["HOLD_STEP_MV0"],
        "finite_gain_mv": loading * (p["VCM_V0"] - vref) / (1 + loading) * 1e3,
        "o_coupling_mv": p["CXO_FF"] * (p["VCM_V0"] - vref) / c34 * 1e3,
    }


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    try:
        parameters = read_parameters(pathlib.Path(sys.argv[1]).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"budget: {sys.argv[1]}: {error}")
    for name, value in terms(parameters).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
