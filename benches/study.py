import os
import sys
import tomllib
from pathlib import Path

import channel

USAGE = "usage: study.py NETLIST_FOLDER BENCH OUT_FOLDER CORNER ..."


def header(limits, name):
    """The kit's corner libraries and temperature of one corner of the limits file, as signoff writes them."""
    corners = {corner["name"]: corner for corner in tomllib.loads(Path(limits).read_text())["corner"]}
    if name not in corners:
        raise channel.BenchError(f"no corner {name} in {limits}; it has {', '.join(corners)}")
    corner = corners[name]
    models = Path(channel.environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}",
        "",
    ]
    return "\n".join(lines), corner


def prepare(cells, folder, header, corner):
    """Writes a run's header and cells into folder and points the bench's environment at them."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text("\n".join((cells / f"{cell}.spice").read_text() for cell in ("replica", "channel")))
    os.environ.update(
        SIGNOFF_DIR=str(folder),
        SIGNOFF_HEADER=str(folder / "header.spice"),
        SIGNOFF_NETLIST=str(folder / "cells.spice"),
        SIGNOFF_VDD=str(corner["vdd"]),
        SIGNOFF_TEMP=str(corner["temp"]),
    )


def main(arguments):
    if len(arguments) < 4 or arguments[1] not in channel.BENCHES:
        sys.exit(USAGE)
    cells, bench_name, out = Path(arguments[0]), arguments[1], Path(arguments[2])
    try:
        for corner_name in arguments[3:]:
            text, corner = header("signoff/channel.limits.toml", corner_name)
            prepare(cells, out / corner_name, text, corner)
            figures = getattr(channel.Bench(), bench_name)()
            for name, value in figures:
                print(f"{corner_name} {name} = {value:.6g}")
    except (channel.BenchError, channel.measure.MeasureError, OSError, KeyError) as error:
        sys.exit(f"study {bench_name}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
