import pathlib
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import draw_array  # noqa: E402


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if polygon.layer == layer]


def test_via_array_fills_a_stack_pad():
    cell = gdstk.Cell("pad")
    # the pad of the SL stack above each link: 2.4 x 4.93 um must hold 50 vias, 20 mA
    count = draw_array.via_array(cell, draw_array.VIA1, 0, 0, 2.4, 4.93)
    assert count == 50
    vias = boxes(cell, draw_array.VIA1)
    assert len(vias) == 50
    for (x0, y0), (x1, y1) in vias:
        assert x1 - x0 == pytest.approx(0.19) and y1 - y0 == pytest.approx(0.19)
        assert x0 >= 0.05 and y0 >= 0.05 and x1 <= 2.35 and y1 <= 4.88
    lefts = sorted({round(x0, 3) for (x0, _), _ in vias})
    assert min(b - a for a, b in zip(lefts, lefts[1:])) == pytest.approx(0.48)


def test_stack_refuses_too_few_vias():
    cell = gdstk.Cell("small")
    draw_array.stack(cell, 0, 0, 2.26, 6.0, 0, 5, need_ma=4.0)
    with pytest.raises(SystemExit):
        draw_array.stack(gdstk.Cell("tiny"), 0, 0, 1.0, 1.0, 0, 5, need_ma=4.0)


def test_finger_rows_alternate_and_share_regions():
    cell = gdstk.Cell("row")
    device = gdstk.Cell("finger")
    regions = draw_array.finger_row(cell, device, 0, 0, 10, 6.0, ("vssa", "n"))
    assert [net for _, _, net in regions] == ["vssa", "n"] * 5 + ["vssa"]
    for left, right, _ in regions:
        assert right - left == pytest.approx(2.26)
    for (_, right, _), (left, _, _) in zip(regions, regions[1:]):
        assert left - right >= 0.22
    mirrored = [reference.x_reflection for reference in cell.references]
    assert mirrored == [False, True] * 5


def test_missing_devices_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(draw_array, "DEVICES", tmp_path / "array_pcells.gds")
    monkeypatch.setattr(draw_array, "TARGET", tmp_path / "fuse_array.gds")
    assert draw_array.main() == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "fuse_array.gds").exists()
