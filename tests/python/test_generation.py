import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from generation import BenchError, read_devices  # noqa: E402

NETLIST = """* unequal counts on two levels
.subckt unit a b vss vdd
Xn1 a a vss vss sg13_hv_nmos w=8u l=2u ng=2
Xn2 b a vss vss sg13_hv_nmos w=8u l=2u ng=2
Xp1 a a vdd vdd sg13_hv_pmos w=4u l=2u ng=1
Xr a b vss rppd w=0.8u l=77u
.ends
.subckt pair a b vss vdd
Xu0 a b vss vdd unit
Xn3 a b vss vss sg13_hv_nmos w=10u l=4u ng=1
Xc a vss cap_cmim w=9.075u l=9.075u
.ends
.subckt top a b vss vdd
Xq0 a b vss vdd pair
Xq1 b a vss vdd pair
Xu1 a b vss vdd unit
Xn4 a b vss vss sg13_hv_nmos w=1u l=1u ng=1
.ends
"""


def edited(old, new):
    assert NETLIST.count(old) == 1
    return NETLIST.replace(old, new)


def test_each_device_once_per_instance():
    counts = Counter(device.model for device in read_devices(NETLIST, "top"))
    assert counts == {"sg13_hv_nmos": 9, "sg13_hv_pmos": 3, "rppd": 3, "cap_cmim": 2}


def test_inner_cell_alone():
    counts = Counter(device.model for device in read_devices(NETLIST, "pair"))
    assert counts == {"sg13_hv_nmos": 3, "sg13_hv_pmos": 1, "rppd": 1, "cap_cmim": 1}


def test_sizes_and_fingers_kept():
    devices = Counter(read_devices(NETLIST, "top"))
    assert devices[("sg13_hv_nmos", ("8u", "2u", "2"))] == 6
    assert devices[("sg13_hv_nmos", ("10u", "4u", "1"))] == 2
    assert devices[("sg13_hv_pmos", ("4u", "2u", "1"))] == 3
    assert len(devices) == 6


@pytest.mark.parametrize("old, new", [
    ("l=1u ng=1", "l= ng=1"),
    ("l=1u ng=1", "l=1u"),
    ("l=1u ng=1", "l=1u ng=1.5"),
    ("l=1u ng=1", "l=1u ng=1 ng=2"),
    ("Xn4 a b vss vss", "Xn4 a b vss"),
    ("Xn4 a b vss vss", "Mn4 a b vss vss"),
    ("Xn4 a b vss vss sg13_hv_nmos", "Xn4 a b vss w=1u vss sg13_hv_nmos"),
    ("Xu1 a b vss vdd unit", "Xu1 a b vss unit"),
    ("Xc a vss cap_cmim", "Xc a vss cap_cmim c=1p"),
    ("Xr a b vss rppd w=0.8u l=77u\n", "Xr a b vss rppd w=0.8u\n+ l=77u\n"),
    ("Xr a b vss rppd w=0.8u l=77u\n.ends\n", "Xr a b vss rppd w=0.8u l=77u\n"),
    (".subckt top a b vss vdd\n", ".subckt unit a b vss vdd\n"),
])
def test_garbled_line_refused(old, new):
    with pytest.raises(BenchError):
        read_devices(edited(old, new), "top")


def test_unknown_subcircuit_refused():
    with pytest.raises(BenchError, match="unit2"):
        read_devices(edited("Xu1 a b vss vdd unit", "Xu1 a b vss vdd unit2"), "top")


def test_missing_top_refused():
    with pytest.raises(BenchError, match="array4"):
        read_devices(NETLIST, "array4")


@pytest.mark.parametrize("old, new", [
    ("Xn4 a b vss vss sg13_hv_nmos w=1u l=1u ng=1", "Xn4 a b vss vss sg13_hv_nmos w=1u l=1u ng=1 m=2"),
    ("Xp1 a a vdd vdd sg13_hv_pmos w=4u", "Xp1 a a vdd vdd sg13_hv_pmos M=1 w=4u"),
    ("Xq1 b a vss vdd pair", "Xq1 b a vss vdd pair m=2"),
    ("Xc a vss cap_cmim w=9.075u l=9.075u", "Xc a vss cap_cmim w=9.075u l=9.075u m=1"),
])
def test_multiplier_refused(old, new):
    with pytest.raises(BenchError, match="m="):
        read_devices(edited(old, new), "top")
