"""Mismatch study of the channel's tail bank on the schematic: each variant is built by the generator from its
sizes, then the mc bench runs on fixed-seed mismatch samples at tt, and the idd bench once at nominal tt."""

import math
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import channel
import study

USAGE = "usage: mismatch.py VARIANTS_FILE OUT_FOLDER SAMPLES JOBS [VARIANT ...]"
LIMITS = "signoff/channel.limits.toml"
CORNER = "tt"
Q_WINDOW = (7.5, 12.5)
# the figures of the mc bench that every sample must give
SAMPLE_FIGURES = ("q_50k", "fc_50k_hz", "iset_50k_na", "q_50k_held", "fc_50k_held_hz", "vf_50k_v")
SIZE_KEYS = {
    "pair_w", "pair_l", "pair_fingers", "mirror_w", "mirror_l", "tail_w", "tail_l", "tail_units",
    "cap_unit", "segment_w", "segment_l", "follower_w", "follower_l",
}
CELLS = ("channel", "replica", "tail_bank")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class StudyError(Exception):
    pass


# variants

def read_variants(path):
    """The variants of the study file: each a name, an about line and the sizes the generator takes."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read the variants in {path}: {error}") from None
    rows = data.get("variant")
    if not isinstance(rows, list) or not rows or set(data) != {"variant"}:
        raise StudyError(f"{path} must hold [[variant]] tables and nothing else")
    variants = {}
    for row in rows:
        if not isinstance(row, dict) or set(row) != {"name", "about", "sizes"}:
            raise StudyError(f"{path}: a variant needs exactly name, about and sizes, not {sorted(row) if isinstance(row, dict) else row}")
        name, sizes = row["name"], row["sizes"]
        if not (isinstance(name, str) and re.fullmatch(r"[a-z][a-z0-9_]*", name)):
            raise StudyError(f"{path}: variant name {name!r} is not a lowercase word")
        if name in variants:
            raise StudyError(f"{path}: variant {name} is given twice")
        if not isinstance(sizes, dict):
            raise StudyError(f"{path}: the sizes of {name} are not a table")
        for key, value in sizes.items():
            if key not in SIZE_KEYS:
                raise StudyError(f"{path}: {name} sets {key}, which is no size of the generator")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise StudyError(f"{path}: {name} sets {key} to {value!r}, not a positive number")
        variants[name] = row
    return variants


def build(olobank, variant, folder):
    """The variant's netlists and views from the generator, with its sizes on the command line."""
    arguments = [str(olobank), "views", "--out", str(folder)]
    for key, value in variant["sizes"].items():
        arguments += ["--set", f"{key}={value:g}"]
    result = subprocess.run([*arguments, *CELLS], capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"the generator failed on {variant['name']}: {result.stderr.strip()}")
    for cell in CELLS:
        if not (folder / "lvs" / f"{cell}.spice").is_file():
            raise StudyError(f"the generator wrote no {cell}.spice for {variant['name']}")


def lef_size(path):
    """Width and height in um from the SIZE line of a LEF macro."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    found = re.findall(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$", text)
    if len(found) != 1 or not all(NUMBER.fullmatch(word) for word in found[0]):
        raise StudyError(f"{path} holds no single SIZE line of two numbers")
    width, height = (float(word) for word in found[0])
    if not (width > 0 and height > 0):
        raise StudyError(f"{path} gives a size of {width} by {height}")
    return width, height


# one run of a bench on a variant

def sample_header(limits, corner, seed):
    """The header of one mismatch sample: the kit's _mismatch model sections and a fixed seed."""
    _, row = study.header(limits, corner)
    models = Path(channel.environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/models"
    process, res, cap = row["process"], row.get("res", "typ"), row.get("cap", "typ")
    return "\n".join([
        f"* {corner} sample {seed}",
        f".lib {models}/cornerMOSlv.lib mos_{process}_mismatch",
        f".lib {models}/cornerMOShv.lib mos_{process}_mismatch",
        f".lib {models}/cornerRES.lib res_{res}_mismatch",
        f".lib {models}/cornerCAP.lib cap_{cap}_mismatch",
        f".lib {models}/cornerHBT.lib hbt_typ_mismatch",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed}",
        f".temp {row['temp']}",
        "",
    ])


def run_bench(netlists, folder, header, bench_name, row):
    """Runs one bench of channel.py in folder and writes its figures to figures.txt, or the failure to failed.txt."""
    study.prepare(netlists, folder, header, row)
    for old in ("figures.txt", "failed.txt"):
        (folder / old).unlink(missing_ok=True)
    try:
        figures = getattr(channel.Bench(), bench_name)()
    except (channel.BenchError, channel.measure.MeasureError, OSError, ValueError) as error:
        (folder / "failed.txt").write_text(f"{error}\n")
        return False
    (folder / "figures.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in figures))
    return True


def run_sample(task):
    netlists, folder, seed = task
    _, row = study.header(LIMITS, CORNER)
    return run_bench(netlists, folder, sample_header(LIMITS, CORNER, seed), "mc", row)


def run_nominal(task):
    netlists, folder = task
    text, row = study.header(LIMITS, CORNER)
    return run_bench(netlists, folder, text, "idd", row)


# reading the runs back

def read_figures(folder, names):
    """The named figures of one run; a failed run, a missing or garbled file or a missing figure fails."""
    failed = folder / "failed.txt"
    if failed.exists():
        raise StudyError(f"{folder} failed: {failed.read_text().strip()}")
    path = folder / "figures.txt"
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 3 or words[1] != "=" or not NUMBER.fullmatch(words[2]):
            raise StudyError(f"{path}:{number} is not 'name = number': {line!r}")
        if words[0] in values:
            raise StudyError(f"{path} gives {words[0]} twice")
        value = float(words[2])
        if not math.isfinite(value):
            raise StudyError(f"{path} gives {words[0]} = {value}")
        values[words[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"{path} lacks {', '.join(missing)}")
    return values


def read_samples(folder, count):
    """The figures of samples 1 to count under folder; any sample missing, failed or garbled fails the study."""
    if count < 2:
        raise StudyError(f"a spread needs at least two samples, not {count}")
    found = sorted(int(path.name.rsplit("_", 1)[1]) for path in folder.glob(f"{CORNER}_sample_*") if path.name.rsplit("_", 1)[1].isdigit())
    absent = sorted(set(range(1, count + 1)) - set(found))
    if absent:
        raise StudyError(f"{folder} holds {len(set(found) & set(range(1, count + 1)))} of {count} samples; sample {absent[0]} is missing")
    samples = []
    for seed in range(1, count + 1):
        values = read_figures(folder / f"{CORNER}_sample_{seed}", SAMPLE_FIGURES)
        for name in ("q_50k", "q_50k_held", "fc_50k_hz", "fc_50k_held_hz"):
            if not values[name] > 0:
                raise StudyError(f"sample {seed} gives {name} = {values[name]}, so it found no peak")
        samples.append(values)
    return samples


def outside(values, window=Q_WINDOW):
    """The indices of the values outside the closed window."""
    low, high = window
    return [index for index, value in enumerate(values) if not low <= value <= high]


def spread(values):
    """Mean, sigma over n - 1, sigma/mean, least and greatest."""
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {"mean": mean, "sigma": sigma, "sigma_mean": sigma / mean, "least": min(values), "greatest": max(values)}


def summarise(name, samples, nominal, channel_size, bank_size):
    q = spread([s["q_50k"] for s in samples])
    fc_held = spread([s["fc_50k_held_hz"] for s in samples])
    return {
        "variant": name,
        "samples": len(samples),
        "q_mean": q["mean"],
        "q_sigma_pct": 100 * q["sigma_mean"],
        "q_least": q["least"],
        "q_greatest": q["greatest"],
        "q_outside": len(outside([s["q_50k"] for s in samples])),
        "fc_held_sigma_pct": 100 * fc_held["sigma_mean"],
        "iset_50k_na": samples[0]["iset_50k_na"],
        "vf_50k_v": samples[0]["vf_50k_v"],
        "channel_um2": channel_size[0] * channel_size[1],
        "bank_um2": bank_size[0] * bank_size[1],
        "idd_100k_ua": nominal["idd_ua"],
    }


COLUMNS = ("variant", "samples", "q_mean", "q_sigma_pct", "q_least", "q_greatest", "q_outside", "fc_held_sigma_pct",
           "iset_50k_na", "vf_50k_v", "channel_um2", "bank_um2", "idd_100k_ua")


def write_table(path, rows, header_lines):
    lines = [f"# {line}" for line in header_lines] + [",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join(row[c] if isinstance(row[c], str) else f"{row[c]:.6g}" for c in COLUMNS))
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments):
    if len(arguments) < 4 or not all(word.isdigit() for word in arguments[2:4]):
        sys.exit(USAGE)
    variants_file, out, count, jobs = arguments[0], Path(arguments[1]).resolve(), int(arguments[2]), int(arguments[3])
    olobank = Path.cwd() / "target/release/olobank"
    try:
        variants = read_variants(variants_file)
        names = arguments[4:] or list(variants)
        unknown = [name for name in names if name not in variants]
        if unknown:
            raise StudyError(f"no variant {unknown[0]} in {variants_file}; it has {', '.join(variants)}")
        if not olobank.is_file():
            raise StudyError(f"{olobank} is missing; make views builds it")
        for name in names:
            build(olobank, variants[name], out / name)
        # the first sample of each variant searches the nominal I_set that its other samples share
        first = [(out / n / "lvs", out / n / "mc" / f"{CORNER}_sample_1", 1) for n in names]
        nominal = [(out / n / "lvs", out / n / "idd") for n in names]
        rest = [(out / n / "lvs", out / n / "mc" / f"{CORNER}_sample_{seed}", seed) for n in names for seed in range(2, count + 1)]
        with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
            list(pool.map(run_nominal, nominal)) + list(pool.map(run_sample, first))
            list(pool.map(run_sample, rest))
        rows = []
        for name in names:
            samples = read_samples(out / name / "mc", count)
            idd = read_figures(out / name / "idd", ("idd_ua",))
            rows.append(summarise(name, samples, idd, lef_size(out / name / "lef/channel.lef"), lef_size(out / name / "lef/tail_bank.lef")))
    except (StudyError, channel.BenchError, OSError, KeyError) as error:
        sys.exit(f"mismatch study: {error}")
    table = out / "mismatch.csv"
    write_table(table, rows, [f"generated by benches/mismatch.py from {variants_file}, {count} samples at {CORNER} on the schematic"])
    print(table.read_text(), end="")


if __name__ == "__main__":
    main(sys.argv[1:])
