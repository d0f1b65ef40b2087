# EXTBlock over rppd in Magic's GDS

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "extblock.py"
spec = importlib.util.spec_from_file_location("extblock", SCRIPT)
extblock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extblock)


def write_resistor_gds(path, bodies_um):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    resistor = layout.create_cell("rppd_unit")
    polyres = layout.layer(128, 0)
    for x1, y1, x2, y2 in bodies_um:
        resistor.shapes(polyres).insert(db.DBox(x1, y1, x2, y2))
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(db.Point(10000, 0))))
    layout.write(str(path))


def extblock_boxes(path, cell_name):
    layout = db.Layout()
    layout.read(str(path))
    layer = layout.find_layer(111, 0)
    assert layer is not None, "no EXTBlock layer written"
    cell = layout.cell(cell_name)
    return [shape.dbox for shape in cell.shapes(layer).each()]


def test_one_body_gets_a_block_with_its_margin(tmp_path):
    print("covering one 0.5 x 20 um rppd body")
    path = tmp_path / "one.gds"
    write_resistor_gds(path, [(0, 0, 0.5, 20)])
    assert extblock.add_extblock(str(path)) == 1
    assert extblock_boxes(path, "top") == [db.DBox(9.82, -0.18, 10.68, 20.18)]
    assert extblock_boxes(path, "rppd_unit") == []


def test_segments_share_one_block_across_their_gaps(tmp_path):
    print("covering two segments 0.98 um apart with one block")
    path = tmp_path / "two.gds"
    write_resistor_gds(path, [(0, 0, 0.5, 20), (0.98, 0, 1.48, 20)])
    assert extblock.add_extblock(str(path)) == 2
    assert extblock_boxes(path, "top") == [db.DBox(9.82, -0.18, 11.66, 20.18)]


def test_layout_without_rppd_is_left_alone(tmp_path):
    print("leaving a layout without rppd unchanged")
    path = tmp_path / "none.gds"
    write_resistor_gds(path, [])
    assert extblock.add_extblock(str(path)) == 0


def test_missing_or_garbled_gds_fails(tmp_path):
    print("refusing a missing and a garbled GDS")
    with pytest.raises(RuntimeError):
        extblock.add_extblock(str(tmp_path / "absent.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(RuntimeError):
        extblock.add_extblock(str(garbled))


def test_segments_far_apart_keep_their_own_blocks(tmp_path):
    print("keeping two segments 3 um apart in two blocks")
    path = tmp_path / "far.gds"
    write_resistor_gds(path, [(0, 0, 0.5, 20), (3.5, 0, 4.0, 20)])
    assert extblock.add_extblock(str(path)) == 2
    assert sorted(extblock_boxes(path, "top"), key=lambda box: box.left) == [
        db.DBox(9.82, -0.18, 10.68, 20.18), db.DBox(13.32, -0.18, 14.18, 20.18)]
