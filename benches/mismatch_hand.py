"""Q spread of the channel under mismatch by hand, from the kit's mismatch coefficients and the gm/Id of the
tail units and of gm4's load mirror at the 50 kHz I_set, for each variant of the mismatch study.

Q = sqrt(gm2 gm3)/gm4 and each gm follows its tail current, which in weak inversion moves by gm/Id times the
threshold shift of its units. The kit draws that shift with sigma delvto_mm/sqrt(W L) (W and L in um) and the
current factor with sigma factuo_mm/sqrt(W L), so a tail of N units moves by

    s = sqrt((gm/Id delvto_mm)^2 + factuo_mm^2) / sqrt(N W L)

and Q by sqrt(s4^2 + (s2^2 + s3^2)/4). gm4's load mirror adds its own term: gm4's output is not held at
balance, so a gain error e of its mirror changes gm4 by e/2, with e = gm/Id of the PMOS times
sqrt(2) delvto_mm_p/sqrt(W L). gm2 and gm3 are held at balance by the loop and gm1 sets no Q.
"""

import csv
import math
import re
import sys
import tempfile
from pathlib import Path

import channel
import measure
import mismatch

TAILS = ("t1", "t2", "t3", "t4")
USAGE = "usage: mismatch_hand.py VARIANTS_FILE STUDY_TABLE [VARIANT ...]"


def models():
    return Path(channel.environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/models"


def kit_coefficients(device):
    """delvto_mm in V um and factuo_mm of a device, after checking that the kit scales both by 1/sqrt(W L)."""
    text = (models() / "sg13g2_moshv_mismatch.lib").read_text()
    values = {}
    for name in ("delvto", "factuo"):
        found = re.findall(rf"(?m)^\.param\s+sg13g2_{device}_{name}_mm\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise mismatch.StudyError(f"{len(found)} values of sg13g2_{device}_{name}_mm in the kit")
        values[name] = float(found[0])
    model = (models() / "sg13g2_moshv_mod_mismatch.lib").read_text()
    for name in ("delvto", "factuo"):
        if f"sg13g2_{device}_{name}_mm/sqrt(m*l*w*1e12)" not in model:
            raise mismatch.StudyError(f"the kit no longer scales {name} of {device} by 1/sqrt(W L)")
    return values


def study_rows(path):
    """The rows of a mismatch study table by variant."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise mismatch.StudyError(f"cannot read {path}: {error}") from None
    rows = {row["variant"]: row for row in csv.DictReader(lines)}
    if not rows or any(set(row) != set(mismatch.COLUMNS) for row in rows.values()):
        raise mismatch.StudyError(f"{path} is not a mismatch study table")
    return rows


def device_size(cells, name):
    """W and L in um of one device line of the netlist."""
    line = re.search(rf"(?mi)^{re.escape(name)} .*$", cells)
    sizes = line and [re.search(rf"\b{key}=(\S+?)u\b", line.group(0)) for key in ("w", "l")]
    if not sizes or not all(sizes):
        raise mismatch.StudyError(f"no W and L in um for {name}")
    return tuple(float(size.group(1)) for size in sizes)


def operating_point(folder, netlists, current):
    """gm/Id of a gm4 tail unit and of gm4's mirror output device at I_set, the devices' sizes and the tails' units."""
    text, row = mismatch.study.header(mismatch.LIMITS, mismatch.CORNER)
    mismatch.study.prepare(netlists, folder, text, row)
    bench = channel.Bench()
    tail = channel.transistors_on(bench.cells, "t4", "vf", "vss")[0]
    mirror = channel.transistors_on(bench.cells, "v1", "x4", "vdd")[0]
    control = [
        f"alter iset dc = {current:.6e}",
        "op",
        f"let tail_gm = @n.xdut.{tail}.nsg13_hv_nmos[gm]",
        f"let tail_id = @n.xdut.{tail}.nsg13_hv_nmos[ids]",
        f"let mirror_gm = @n.xdut.{mirror}.nsg13_hv_pmos[gm]",
        f"let mirror_id = @n.xdut.{mirror}.nsg13_hv_pmos[ids]",
        "wrdata hand_mismatch.txt tail_gm tail_id mirror_gm mirror_id",
    ]
    bench.simulate("hand_mismatch", bench.channel_circuit(load="load"), control)
    op = {name: abs(float(values[0])) for name, values in measure.read_wrdata(folder / "hand_mismatch.txt").items()}
    sizes = {"tail": device_size(bench.cells, tail), "mirror": device_size(bench.cells, mirror)}
    units = {net: len(channel.transistors_on(bench.cells, net, "vf", "vss")) for net in TAILS}
    return op["tail_gm"] / op["tail_id"], op["mirror_gm"] / op["mirror_id"], sizes, units


def tails_spread(gm_id, size, units, nmos):
    w, l = size
    unit = math.hypot(gm_id * nmos["delvto"], nmos["factuo"]) / math.sqrt(w * l)
    s = {net: unit / math.sqrt(units[net]) for net in TAILS}
    return math.sqrt(s["t4"] ** 2 + (s["t2"] ** 2 + s["t3"] ** 2) / 4)


def mirror_spread(gm_id, size, pmos):
    w, l = size
    return gm_id * math.sqrt(2) * pmos["delvto"] / math.sqrt(w * l) / 2


def estimate(folder, olobank, variant, current):
    """The hand terms of one variant, built by the generator, in percent of Q."""
    mismatch.build(olobank, variant, folder / "views")
    tail_gm_id, mirror_gm_id, sizes, units = operating_point(folder / "op", folder / "views/lvs", current)
    tails = 100 * tails_spread(tail_gm_id, sizes["tail"], units, kit_coefficients("hv_nmos"))
    mirror = 100 * mirror_spread(mirror_gm_id, sizes["mirror"], kit_coefficients("hv_pmos"))
    return {
        "tail_gm_id": tail_gm_id,
        "mirror_gm_id": mirror_gm_id,
        "tails_pct": tails,
        "mirror_pct": mirror,
        "both_pct": math.hypot(tails, mirror),
        "units": units,
        "sizes": sizes,
    }


def main(arguments):
    if len(arguments) < 2:
        sys.exit(USAGE)
    olobank = Path.cwd() / "target/release/olobank"
    try:
        variants = mismatch.read_variants(arguments[0])
        rows = study_rows(arguments[1])
        names = arguments[2:] or list(variants)
        missing = [name for name in names if name not in variants or name not in rows]
        if missing:
            raise mismatch.StudyError(f"{missing[0]} is not in both {arguments[0]} and {arguments[1]}")
        print("variant,tail_gm_id,mirror_gm_id,tails_pct,mirror_pct,both_pct,study_pct")
        with tempfile.TemporaryDirectory() as scratch:
            for name in names:
                found = estimate(Path(scratch) / name, olobank, variants[name], float(rows[name]["iset_50k_na"]) * 1e-9)
                print(f"{name},{found['tail_gm_id']:.4g},{found['mirror_gm_id']:.4g},{found['tails_pct']:.3g},"
                      f"{found['mirror_pct']:.3g},{found['both_pct']:.3g},{float(rows[name]['q_sigma_pct']):.3g}")
    except (mismatch.StudyError, channel.BenchError, OSError, KeyError, ValueError) as error:
        sys.exit(f"mismatch hand: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
