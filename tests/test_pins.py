# ============================================================================
# test_pins.py  --  core pin table from synthetic GDS files
# ============================================================================

import gdstk
import pytest

from clevra import pins
from clevra.waveform import MeasurementError

PORTS = ["RFIN", "VCC", "PD"]


def drawn(tmp_path, pin_shapes=None, labels=None, outline=(0, 0, 100, 50), extra=()):
    """A clevra_core of three TopMetal2 pins, with the shapes and labels given."""
    pin_shapes = pin_shapes if pin_shapes is not None else [(0, 20, 6, 24), (40, 0, 48, 3), (90, 46, 92, 50)]
    labels = labels if labels is not None else [("RFIN", 3, 22), ("VCC", 44, 1.5), ("PD", 91, 48)]
    library = gdstk.Library()
    cell = library.new_cell("clevra_core")
    for x0, y0, x1, y1 in pin_shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=134, datatype=0))
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=134, datatype=2))
    for text, x, y in labels:
        cell.add(gdstk.Label(text, (x, y), layer=134, texttype=25))
    if outline:
        cell.add(gdstk.rectangle(outline[:2], outline[2:], layer=189, datatype=4))
    for shape in extra:
        cell.add(shape)
    path = tmp_path / "clevra_core.gds"
    library.write_gds(str(path))
    return path


def test_known_pins(tmp_path):
    body = pins.pin_block(drawn(tmp_path), PORTS)
    assert "100.00 by 50.00 um" in body
    lines = body.splitlines()
    assert lines[5].split() == ["RFIN", "TopMetal2", "3.00", "22.00", "6.00", "4.00"]
    assert lines[6].split() == ["VCC", "TopMetal2", "44.00", "1.50", "8.00", "3.00"]
    assert lines[7].split() == ["PD", "TopMetal2", "91.00", "48.00", "2.00", "4.00"]


def test_rows_follow_the_port_order(tmp_path):
    body = pins.pin_block(drawn(tmp_path), ["PD", "RFIN", "VCC"])
    assert [line.split()[0] for line in body.splitlines()[5:8]] == ["PD", "RFIN", "VCC"]


def test_port_of_two_shapes_gives_a_row_each(tmp_path):
    path = drawn(tmp_path, pin_shapes=[(0, 20, 6, 24), (40, 0, 48, 3), (90, 46, 92, 50), (20, 0, 22, 5)],
                 labels=[("RFIN", 3, 22), ("VCC", 44, 1.5), ("PD", 91, 48), ("VCC", 21, 2)])
    lines = pins.pin_block(path, PORTS).splitlines()
    assert [line.split()[:3] for line in lines[5:9]] == [["RFIN", "TopMetal2", "3.00"], ["VCC", "TopMetal2", "21.00"],
                                                         ["VCC", "TopMetal2", "44.00"], ["PD", "TopMetal2", "91.00"]]


def test_label_outside_its_shape_fails(tmp_path):
    path = drawn(tmp_path, labels=[("RFIN", 10, 22), ("VCC", 44, 1.5), ("PD", 91, 48)])
    with pytest.raises(MeasurementError, match="RFIN"):
        pins.pin_block(path, PORTS)


def test_shape_without_label_fails(tmp_path):
    path = drawn(tmp_path, pin_shapes=[(0, 20, 6, 24), (40, 0, 48, 3), (90, 46, 92, 50), (60, 0, 64, 4)])
    with pytest.raises(MeasurementError, match="holds 0 labels"):
        pins.pin_block(path, PORTS)


def test_two_labels_in_one_shape_fail(tmp_path):
    path = drawn(tmp_path, labels=[("RFIN", 3, 22), ("VCC", 44, 1.5), ("PD", 91, 48), ("GND", 4, 21)])
    with pytest.raises(MeasurementError, match="holds 2 labels"):
        pins.pin_block(path, PORTS + ["GND"])


def test_pin_on_another_metal_fails(tmp_path):
    moved = gdstk.rectangle((60, 0), (64, 4), layer=67, datatype=2)
    path = drawn(tmp_path, pin_shapes=[(0, 20, 6, 24), (40, 0, 48, 3)],
                 labels=[("RFIN", 3, 22), ("VCC", 44, 1.5), ("PD", 62, 2)], extra=[moved])
    with pytest.raises(MeasurementError, match="PD"):
        pins.pin_block(path, PORTS)


def test_missing_and_extra_ports_fail(tmp_path):
    with pytest.raises(MeasurementError, match="lacks pins"):
        pins.pin_block(drawn(tmp_path), PORTS + ["RFOUT"])
    with pytest.raises(MeasurementError, match="no ports"):
        pins.pin_block(drawn(tmp_path), PORTS[:2])


def test_boundary_is_required_and_holds_everything(tmp_path):
    with pytest.raises(MeasurementError, match="prBoundary"):
        pins.pin_block(drawn(tmp_path, outline=None), PORTS)
    outside = gdstk.rectangle((99, 10), (104, 12), layer=126, datatype=0)
    with pytest.raises(MeasurementError, match="outside its prBoundary"):
        pins.pin_block(drawn(tmp_path, extra=[outside]), PORTS)


def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        pins.pin_block(tmp_path / "none.gds", PORTS)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(MeasurementError, match="cannot be read"):
        pins.pin_block(garbled, PORTS)


def test_ports_come_from_the_core_configuration():
    ports = pins.read_ports()
    assert ports[:2] == ["RFIN", "INL"] and "PD" in ports and len(ports) == len(set(ports))


def test_main_rewrites_the_block(tmp_path, monkeypatch):
    monkeypatch.setattr(pins, "read_ports", lambda: PORTS)
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text("Pins\n.. core pins begin\nstale\n.. core pins end\nafter\n")
    assert pins.main([str(drawn(tmp_path)), str(sheet), "--run", "make layout of commit abc"]) == 0
    text = sheet.read_text()
    assert "stale" not in text and "make layout of commit abc" in text and text.endswith("after\n")
    sheet.write_text("Pins without markers\n")
    assert pins.main([str(drawn(tmp_path)), str(sheet)]) == 1
