import math
import os
import sys
from pathlib import Path

import measure

CURRENTS = ["1n", "2n", "5n", "10n", "20n", "50n", "100n", "200n", "300n"]
KINDS = ["ib", "gm", "gm_per_ib", "kappa_eff", "vd_thd1", "tail"]
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def kappa_from_gm(gm, ib, vt):
    """Solves kappa^2 / (1 + kappa) = 2 VT gm / Ib for the one kappa that the tanh model would need."""
    ratio = 2 * vt * gm / ib
    return (ratio + math.sqrt(ratio * ratio + 4 * ratio)) / 2


def figure_names():
    return [f"{kind}_{tag}" for tag in CURRENTS for kind in KINDS]


def measure_run(folder, temp_c):
    vt = BOLTZMANN * (temp_c + 273.15) / CHARGE
    figures = []
    for tag in CURRENTS:
        op = measure.read_wrdata(folder / f"op_{tag}.txt", ["ib", "tail"])
        sweep = measure.read_wrdata(folder / f"sweep_{tag}.txt", ["v-sweep", "i(vout)"])
        ib = float(op["ib"][0])
        if not ib > 0:
            raise measure.MeasureError(f"tail current at the {tag}A setting is {ib:g} A")
        vd, iout = sweep["v-sweep"], sweep["i(vout)"]
        gm = measure.slope_at(vd, iout, 0.0, 0.01)
        figures += [
            (f"ib_{tag}", ib),
            (f"gm_{tag}", gm),
            (f"gm_per_ib_{tag}", gm / ib),
            (f"kappa_eff_{tag}", kappa_from_gm(gm, ib, vt)),
            (f"vd_thd1_{tag}", measure.amplitude_for_thd(vd, iout, 0.01, 0.01, 0.5)),
            (f"tail_{tag}", float(op["tail"][0])),
        ]
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        figures = measure_run(folder, temp_c)
    except KeyError:
        sys.exit("transconductor: SIGNOFF_TEMP is not set")
    except (ValueError, measure.MeasureError) as error:
        sys.exit(f"transconductor: {error}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
