import contextlib
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

NGSPICE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice"
MODELS = NGSPICE / "models"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# lines of ngspice output that void a run
FAILURE = re.compile(r"(?i)\berror\b|no such (device|vector)|could not|singular matrix|timestep too small|aborted|fatal")


class OutputError(Exception):
    pass


def tt_header(folder):
    """A header with the thick-oxide, resistor and capacitor models at tt and 27 C, as signoff writes one."""
    header = folder / "header.spice"
    lines = [f".lib {MODELS}/cornerMOShv.lib mos_tt", f".lib {MODELS}/cornerRES.lib res_typ", f".lib {MODELS}/cornerCAP.lib cap_typ", ".temp 27", ""]
    header.write_text("\n".join(lines))
    return header


@contextlib.contextmanager
def signoff_environment(values):
    """The SIGNOFF_ variables that a bench reads, set while the block runs and restored after it."""
    saved = {key: os.environ.get(key) for key in values}
    os.environ.update({key: str(value) for key, value in values.items()})
    try:
        yield
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


def read_values(text, names):
    """The positive values that a deck prints as 'name = value', refusing any error line or a missing, repeated or garbled value."""
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if bad:
        raise OutputError(f"ngspice reported: {bad[0]}")
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise OutputError(f"expected one {name} line, found {len(found)}")
        if not re.fullmatch(NUMBER, found[0]):
            raise OutputError(f"{name} is not a number: {found[0]}")
        value = float(found[0])
        if not math.isfinite(value) or value <= 0:
            raise OutputError(f"{name} is not a positive value: {value}")
        values[name] = value
    return values


def kit_number(text, pattern, what):
    match = re.search(pattern, text)
    if not match:
        raise OutputError(f"cannot find {what} in the kit's models")
    return float(match.group(1))


def size(text):
    match = re.fullmatch(rf"({NUMBER})([munpf]?)", text.lower())
    if not match:
        raise OutputError(f"cannot read the size {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def run_deck(folder, name, lines):
    """Runs one deck in folder with the kit's .spiceinit beside it, and returns what ngspice printed."""
    shutil.copy(NGSPICE / ".spiceinit", folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise OutputError(f"ngspice exited with {result.returncode}:\n{output}")
    return output
