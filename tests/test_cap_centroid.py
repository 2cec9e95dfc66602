import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import cap_centroid  # noqa: E402

# rows top first, capacitors A to D, x for a dummy
PATTERN = ["xxxxxx", "xABCDx", "xCDABx", "xDCBAx", "xBADCx", "xxxxxx"]
# A at the top left swapped with C at the bottom right, then with its neighbour B
CORNER_SWAP = PATTERN[:1] + ["xCBCDx"] + PATTERN[2:4] + ["xBADAx"] + PATTERN[5:]
NEIGHBOUR_SWAP = PATTERN[:1] + ["xBACDx"] + PATTERN[2:]
NETS = {"A": ("b1p", "tp"), "B": ("b2p", "tp"), "C": ("b1n", "tn"), "D": ("b2n", "tn"), "x": ("vss", "vss")}


def units(pattern, x0=0.0):
    return [cap_centroid.Unit(x0 + 7 * c, -11 * r, *NETS[k]) for r, row in enumerate(pattern) for c, k in enumerate(row)]


def test_common_centroid_passes_in_either_orientation():
    for first, second in ((PATTERN, PATTERN[::-1]), (PATTERN[::-1], [row[::-1] for row in PATTERN])):
        arrays, problems = cap_centroid.check(units(first) + units(second, 300.0))
        assert problems == [] and len(arrays) == 2
        assert arrays[0]["pitch"] == pytest.approx((7.0, 11.0))
        assert [(dx, dy) for _, dx, dy in arrays[1]["capacitors"]] == [(0, 0)] * 4


def test_corner_swap_moves_centroids_past_a_step():
    for order in (1, -1):
        arrays, problems = cap_centroid.check(units(CORNER_SWAP)[::order])
        offsets = sorted((dx, dy) for _, dx, dy in arrays[0]["capacitors"])
        assert offsets == [(-0.75, 0.75), (0, 0), (0, 0), (0.75, -0.75)]
        assert len(problems) == 2 and all("1.06 steps" in text for text in problems)


def test_neighbour_swap_keeps_centroids_but_breaks_mirror():
    arrays, problems = cap_centroid.check(units(PATTERN) + units(NEIGHBOUR_SWAP, 300.0))
    assert sorted((dx, dy) for _, dx, dy in arrays[1]["capacitors"]) == [(-0.25, 0), (0, 0), (0, 0), (0.25, 0)]
    assert problems == ["array 1 is not a mirror image of array 0"]


def test_missing_or_loose_dummy_fails():
    assert cap_centroid.check(units(PATTERN)[:3] + units(PATTERN)[4:])[1] == ["array 0: ring cell (3, 5) is empty"]
    loose = units(PATTERN)[:6] + [cap_centroid.Unit(0.0, -11.0, "vss2", "vss2")] + units(PATTERN)[7:]
    assert cap_centroid.check(loose)[1] == ["array 0: dummies tie to 2 nets"]


def test_missing_empty_or_garbled_gds_fails(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file\n" * 8)
    for name, message in (("absent", "cannot be read"), ("empty", "no capacitor array"), ("garbled", "cannot be read")):
        with pytest.raises(cap_centroid.CentroidError, match=message):
            cap_centroid.check(cap_centroid.read_units(str(tmp_path / (name + ".gds"))))


@pytest.mark.parametrize("name, count", [("core.gds", 2), ("cap_array.gds", 1)])
def test_drawn_arrays(name, count):
    path = os.path.join(os.path.dirname(__file__), "..", "build", "gds", name)
    arrays, problems = cap_centroid.check(cap_centroid.read_units(path))
    print(cap_centroid.report(arrays))
    assert len(arrays) == count and problems == []
