import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "checks"))
import guard_ring  # noqa: E402

RING = 0.4


def box(x0, y0, x1, y1):
    return db.DBox(x0, y0, x1, y1)


def ring_sides(x0, y0, x1, y1):
    return [box(x0 - RING, y0 - RING, x1 + RING, y0), box(x0 - RING, y1, x1 + RING, y1 + RING),
            box(x0 - RING, y0, x0, y1), box(x1, y0, x1 + RING, y1)]


def write(tmp_path, devices, rings, contacts, metal=True, name="probe"):
    """NMOS devices (x, y) of 2 x 2 um and p+ rings (x0, y0, x1, y1) with the given contact centres."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    layer = {key: layout.layer(*value) for key, value in guard_ring.LAYERS.items()}
    for x, y in devices:
        top.shapes(layer["activ"]).insert(box(x, y, x + 2, y + 2))
        top.shapes(layer["gatpoly"]).insert(box(x + 0.8, y - 0.2, x + 1.2, y + 2.2))
    for sides in rings:
        for side in sides:
            top.shapes(layer["activ"]).insert(side)
            top.shapes(layer["psd"]).insert(side.enlarged(0.03, 0.03))
            if metal:
                top.shapes(layer["metal1"]).insert(side)
    for x, y in contacts:
        top.shapes(layer["cont"]).insert(box(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def contacted(x0, y0, x1, y1, pitch=0.34):
    """Contact centres all round a ring of inner box (x0, y0, x1, y1)."""
    points = []
    x = x0 - RING / 2
    while x <= x1 + RING / 2 + 1e-9:
        points += [(x, y0 - RING / 2), (x, y1 + RING / 2)]
        x += pitch
    y = y0 + pitch
    while y <= y1 - pitch + 1e-9:
        points += [(x0 - RING / 2, y), (x1 + RING / 2, y)]
        y += pitch
    return points


def test_a_closed_contacted_ring_passes(tmp_path):
    path = write(tmp_path, [(0, 0)], [ring_sides(-2, -2, 4, 4)], contacted(-2, -2, 4, 4))
    assert guard_ring.problems(path)[1] == []
    assert guard_ring.main([str(path)]) == 0


@pytest.mark.parametrize("side", range(4))
def test_a_ring_with_one_side_removed_fails(tmp_path, side):
    sides = ring_sides(-2, -2, 4, 4)
    del sides[side]
    path = write(tmp_path, [(0, 0)], [sides], contacted(-2, -2, 4, 4))
    found = guard_ring.problems(path)[1]
    assert len(found) == 1 and "no closed p+ ring" in found[0]


def test_a_ring_without_metal_fails(tmp_path):
    path = write(tmp_path, [(0, 0)], [ring_sides(-2, -2, 4, 4)], contacted(-2, -2, 4, 4), metal=False)
    assert any("Metal1" in line for line in guard_ring.problems(path)[1])


def contacts_at_the_corners(x0, y0, x1, y1):
    return [(x0 - RING / 2, y0 - RING / 2), (x1 + RING / 2, y0 - RING / 2), (x0 - RING / 2, y1 + RING / 2), (x1 + RING / 2, y1 + RING / 2)]


def test_contact_reach_just_inside_and_just_past_the_limit(tmp_path):
    # corner contacts only: the middle of each side lies half a side from the nearest contact edge
    reach = guard_ring.CONTACT_REACH_UM
    inside = 2 * (reach - 0.01) - RING + 0.16
    past = 2 * (reach + 0.01) - RING + 0.16
    for span, fails in ((inside, False), (past, True)):
        path = write(tmp_path, [(0, 0)], [ring_sides(-1, -1, span - 1, span - 1)], contacts_at_the_corners(-1, -1, span - 1, span - 1))
        found = guard_ring.problems(path)[1]
        assert bool(found) == fails, (span, found)
        assert not fails or "further than" in found[0]


def test_one_bare_device_fails_in_either_order(tmp_path):
    ringed = ring_sides(-2, -2, 4, 4)
    for devices in ([(0, 0), (20, 0)], [(20, 0), (0, 0)]):
        path = write(tmp_path, devices, [ringed], contacted(-2, -2, 4, 4))
        found = guard_ring.problems(path)[1]
        assert len(found) == 1 and "(21.000, 1.000)" in found[0]


def test_missing_garbled_and_empty_inputs_fail(tmp_path):
    assert guard_ring.main([str(tmp_path / "absent.gds")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbled")
    assert guard_ring.main([str(garbled)]) == 1
    empty = write(tmp_path, [], [ring_sides(-2, -2, 4, 4)], contacted(-2, -2, 4, 4), name="empty")
    with pytest.raises(guard_ring.CheckError, match="nothing to judge"):
        guard_ring.problems(empty)
    assert guard_ring.main([]) == 2


PAIR = [(0, 0), (3, 0)]
INNER = (-1, -1, 6, 3)
OUTER = (-3, -3, 8, 5)


def open_sides(x0, y0, x1, y1):
    bottom, _, left, right = ring_sides(x0, y0, x1, y1)
    return [bottom, left, right]


def nested(tmp_path, inner, outer, inner_contacts, outer_contacts, inner_first):
    rings = [inner, outer] if inner_first else [outer, inner]
    return write(tmp_path, PAIR, rings, inner_contacts + outer_contacts)


def test_a_pair_with_no_ring_fails(tmp_path):
    found = guard_ring.problems(write(tmp_path, PAIR, [], []))[1]
    assert len(found) == 2 and all("no closed p+ ring" in line for line in found)


@pytest.mark.parametrize("inner_first", [True, False])
def test_an_open_inner_ring_fails_inside_a_closed_outer_ring(tmp_path, inner_first):
    # the pair's own ring is judged, and a closed ring further out does not stand in for its gap
    path = nested(tmp_path, open_sides(*INNER), ring_sides(*OUTER), contacted(*INNER), contacted(*OUTER), inner_first)
    found = guard_ring.problems(path)[1]
    assert len(found) == 2 and all("is open" in line for line in found)


@pytest.mark.parametrize("inner_first", [True, False])
def test_a_closed_inner_ring_passes_inside_an_open_outer_ring(tmp_path, inner_first):
    path = nested(tmp_path, ring_sides(*INNER), open_sides(*OUTER), contacted(*INNER), contacted(*OUTER), inner_first)
    assert guard_ring.problems(path)[1] == []


@pytest.mark.parametrize("inner_first", [True, False])
def test_an_uncontacted_inner_ring_fails_inside_a_contacted_outer_ring(tmp_path, inner_first):
    path = nested(tmp_path, ring_sides(*INNER), ring_sides(*OUTER), [], contacted(*OUTER), inner_first)
    found = guard_ring.problems(path)[1]
    assert len(found) == 2 and all("further than" in line for line in found)


@pytest.mark.parametrize("inner_first", [True, False])
def test_a_contacted_inner_ring_passes_inside_an_uncontacted_outer_ring(tmp_path, inner_first):
    path = nested(tmp_path, ring_sides(*INNER), ring_sides(*OUTER), contacted(*INNER), [], inner_first)
    assert guard_ring.problems(path)[1] == []


def test_two_closed_contacted_rings_pass(tmp_path):
    path = nested(tmp_path, ring_sides(*INNER), ring_sides(*OUTER), contacted(*INNER), contacted(*OUTER), True)
    assert guard_ring.problems(path)[1] == []
    assert guard_ring.main([str(path)]) == 0


def test_two_open_rings_fail(tmp_path):
    path = nested(tmp_path, open_sides(*INNER), open_sides(*OUTER), contacted(*INNER), contacted(*OUTER), True)
    found = guard_ring.problems(path)[1]
    assert len(found) == 2 and all("no closed p+ ring" in line for line in found)


def test_two_uncontacted_rings_fail_once_for_each_gate(tmp_path):
    path = nested(tmp_path, ring_sides(*INNER), ring_sides(*OUTER), [], [], True)
    found = guard_ring.problems(path)[1]
    assert len(found) == 2 and all("further than" in line for line in found)
    assert guard_ring.main([str(path)]) == 1


def test_a_tie_is_taken_as_an_open_ring_once_its_box_takes_in_the_gate(tmp_path):
    # the gate spans x 0.8 to 1.2, and the L-shaped tie inside the closed ring reaches it or stops one grid step short
    for end, fails in ((1.199, False), (1.2, True)):
        tie = [box(-1.4, -1.4, -1, 3.4), box(-1.4, -1.4, end, -1)]
        path = write(tmp_path, [(0, 0)], [ring_sides(-2, -2, 4, 4), tie], contacted(-2, -2, 4, 4))
        found = guard_ring.problems(path)[1]
        assert bool(found) == fails, (end, found)
        assert not fails or "is open" in found[0]
