"""Guard-ring check tests."""

import klayout.db as db
import pytest

from kisquench import rings, tech

NM = 1


def _box(cell, layout, pair, left, bottom, right, top):
    cell.shapes(layout.layer(*pair)).insert(db.Box(left, bottom, right, top))


def _island(path, gap=0, device_shift=0, tap=True, name="island"):
    """Write one thick device inside a square ring of tap and local interconnect, in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    outer, width = 3000, 410
    for pair in ([tech.TAP] if tap else []) + [tech.LI]:
        _box(cell, layout, pair, 0, 0, outer, width)
        _box(cell, layout, pair, 0, outer - width, outer, outer)
        _box(cell, layout, pair, 0, width, width, outer - width)
        # leave a gap of the given size in the right side
        if gap:
            _box(cell, layout, pair, outer - width, width, outer, 1500)
            _box(cell, layout, pair, outer - width, 1500 + gap, outer, outer - width)
        else:
            _box(cell, layout, pair, outer - width, width, outer, outer - width)
    _box(cell, layout, tech.DIFF, 1000 + device_shift, 1000, 2000 + device_shift, 2000)
    _box(cell, layout, tech.HVI, -600, -600, outer + 600, outer + 600)
    layout.write(str(path))
    return path


def test_closed_ring_passes(tmp_path, capsys):
    print("rings: closed ring")
    problems, summary = rings.check(_island(tmp_path / "closed.gds"), "island")
    assert problems == []
    assert summary.startswith("1 closed ring")
    assert rings.main([str(tmp_path / "closed.gds"), "island"]) == 0
    assert "PASS" in capsys.readouterr().out


def test_gap_of_five_nm_fails(tmp_path, capsys):
    print("rings: ring with a 5 nm gap")
    path = _island(tmp_path / "gap.gds", gap=5 * NM)
    assert rings.main([str(path), "island"]) == 1
    out = capsys.readouterr().out
    assert "open ring" in out and "device outside every ring" in out


def test_device_just_outside_hole_fails(tmp_path, capsys):
    print("rings: device overlapping the ring by 5 nm")
    # the hole ends at 2590 nm, so a device ending at 2595 nm reaches into the ring
    path = _island(tmp_path / "outside.gds", device_shift=595)
    assert rings.main([str(path), "island"]) == 1
    assert "device outside every ring" in capsys.readouterr().out
    print("rings: device touching the hole edge from inside")
    problems, _ = rings.check(_island(tmp_path / "inside.gds", device_shift=590), "island")
    assert problems == []


def test_missing_gds_fails(tmp_path, capsys):
    assert rings.main([str(tmp_path / "absent.gds"), "island"]) == 1
    assert "no GDS file" in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    assert rings.main([str(path), "island"]) == 1
    assert "cannot read" in capsys.readouterr().out


def test_missing_cell_fails(tmp_path, capsys):
    path = _island(tmp_path / "cell.gds")
    assert rings.main([str(path), "other"]) == 1
    assert "has no cell other" in capsys.readouterr().out


def test_missing_tap_layer_fails(tmp_path, capsys):
    path = _island(tmp_path / "notap.gds", tap=False)
    assert rings.main([str(path), "island"]) == 1
    assert "no tap layer" in capsys.readouterr().out


def test_bad_arguments():
    assert rings.main(["only-one"]) == 2


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_rings_in_either_order(tmp_path, order):
    print(f"rings: two islands, open one drawn {'first' if order[0] else 'second'}")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    parts = [_island(tmp_path / "a.gds", name="closed"), _island(tmp_path / "b.gds", gap=200, name="open")]
    for index, position in enumerate(order):
        layout.read(str(parts[position]))
        child = layout.cell(["closed", "open"][position])
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(index * 5000, 0)))
    layout.write(str(tmp_path / "pair.gds"))
    problems, _ = rings.check(tmp_path / "pair.gds", "pair")
    assert len([p for p in problems if "open ring" in p]) == 1
