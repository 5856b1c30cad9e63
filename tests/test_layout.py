import klayout.db as db
import pytest

from ivage.kit import Kit
from ivage.layout import DIFF, POLY, LayoutError, effective, gates_of, measure, read_gds

# coordinates in nm, as the GDS holds them
L = 0.15


def drawn(diffusions, polys, rotate=False):
    """Merged diffusion and poly regions of a drawing, turned by 90 degrees on request."""
    turn = db.Trans(db.Trans.R90) if rotate else db.Trans()
    diffusion = db.Region()
    poly = db.Region()
    for box in diffusions:
        diffusion.insert(db.Box(*box).transformed(turn))
    for box in polys:
        poly.insert(db.Box(*box).transformed(turn))
    return diffusion.merged(), poly.merged()


def only(gates):
    assert len(gates) == 1
    return gates[0]


def kit_gate(cell, left, bottom):
    gates, dbu = gates_of(Kit().gds, f"sky130_fd_sc_hd__{cell}")
    assert dbu == 0.001
    return next(gate for gate in gates if (gate.box.left, gate.box.bottom) == (left, bottom))


# a single finger drawn here: diffusion 0..1000 by 0..500, poly 300..450 across it
SINGLE = ([(0, 0, 1000, 500)], [(300, -130, 450, 630)])


def test_single_finger():
    gate = only(measure(*drawn(*SINGLE), 0.001))
    assert gate.axis == "x"
    assert (gate.length, gate.width) == pytest.approx((0.15, 0.5))
    assert gate.sa == pytest.approx(0.300)
    assert gate.sb == pytest.approx(1.000 - 0.450)
    assert gate.sd is None


def test_rotated_twin_gives_the_same_values():
    straight = only(measure(*drawn(*SINGLE), 0.001))
    turned = only(measure(*drawn(*SINGLE, rotate=True), 0.001))
    assert turned.axis == "y"
    assert (turned.length, turned.width, turned.sa, turned.sb, turned.sd) == pytest.approx(
        (straight.length, straight.width, straight.sa, straight.sb, straight.sd))


def test_rotated_l_shape_gives_the_same_values():
    shape = ([(0, 0, 800, 1000), (0, 580, 3000, 1000)], [(260, -130, 410, 1130), (1000, 450, 1150, 1130)])
    straight = measure(*drawn(*shape), 0.001)
    turned = measure(*drawn(*shape, rotate=True), 0.001)
    assert len(straight) == len(turned) == 2
    for one, other in zip(sorted(straight, key=lambda g: g.sa), sorted(turned, key=lambda g: g.sa)):
        assert (one.sa, one.sb, one.sd) == pytest.approx((other.sa, other.sb, other.sd))


def test_clkinv_8_pmos_fingers():
    # PMOS diffusion 135..5430 along x; gates 150 nm long, 1 um wide, at a 420 nm pitch
    end = kit_gate("clkinv_8", 395, 1485)
    assert (end.sa, end.sb, end.sd) == pytest.approx((0.395 - 0.135, 5.430 - 0.545, 0.815 - 0.545))
    inner = kit_gate("clkinv_8", 1660, 1485)
    assert (inner.sa, inner.sb, inner.sd) == pytest.approx((1.660 - 0.135, 5.430 - 1.810, 1.660 - 1.390))
    assert inner.width == pytest.approx(1.0)
    assert len(inner.slices) == 1


def test_fa_1_output_pmos_is_sliced():
    # diffusion ends 0.26 um past the gate over y 1485..2065 and runs on to x 3010 above
    gate = kit_gate("fa_1", 395, 1485)
    assert [piece["w"] for piece in gate.slices] == pytest.approx([0.58, 0.42])
    assert [piece["sb"] for piece in gate.slices] == pytest.approx([0.805 - 0.545, 3.010 - 0.545])
    assert gate.sa == pytest.approx(0.26)
    assert gate.sb == pytest.approx(0.452, abs=5e-4)


def test_combination_by_hand():
    slices = [{"w": 0.58, "sb": 0.26}, {"w": 0.42, "sb": 2.465}]
    by_hand = 1 / (0.58 / (0.26 + L / 2) + 0.42 / (2.465 + L / 2)) - L / 2
    assert effective(slices, L, "sb") == pytest.approx(by_hand)
    assert effective(list(reversed(slices)), L, "sb") == pytest.approx(by_hand)
    assert effective([{"w": 1.0, "sb": 0.7}], L, "sb") == pytest.approx(0.7)


def test_neighbour_spacing_is_the_nearer_one():
    # spacing 300 on the left and 250 on the right of the middle gate, then the other way round
    shape = ([(0, 0, 1400, 500)], [(150, -130, 300, 630), (600, -130, 750, 630), (1000, -130, 1150, 630)])
    middle = [gate for gate in measure(*drawn(*shape), 0.001) if gate.box.left == 600]
    assert only(middle).sd == pytest.approx(0.250)
    mirrored = ([(0, 0, 1400, 500)], [(250, -130, 400, 630), (650, -130, 800, 630), (1100, -130, 1250, 630)])
    middle = [gate for gate in measure(*drawn(*mirrored), 0.001) if gate.box.left == 650]
    assert only(middle).sd == pytest.approx(0.250)


def test_gate_with_diffusion_on_one_side_fails():
    # poly ends on the diffusion, so the gate has diffusion on three sides
    with pytest.raises(LayoutError, match="cannot tell its channel"):
        measure(*drawn([(0, 0, 1000, 500)], [(300, 100, 450, 630)]), 0.001)


def test_gate_that_is_not_a_rectangle_fails():
    with pytest.raises(LayoutError, match="not a rectangle"):
        measure(*drawn([(0, 0, 1000, 500)], [(300, -130, 450, 630), (300, 200, 600, 300)]), 0.001)


def test_missing_cell_fails():
    with pytest.raises(LayoutError, match="sky130_fd_sc_hd__nocell_1 is not in"):
        read_gds(Kit().gds, "sky130_fd_sc_hd__nocell_1")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(LayoutError, match="cannot read"):
        read_gds(path, "sky130_fd_sc_hd__clkinv_8")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="cannot read"):
        read_gds(tmp_path / "none.gds", "sky130_fd_sc_hd__clkinv_8")


def test_cell_without_diffusion_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sky130_fd_sc_hd__empty_1")
    cell.shapes(layout.layer(*POLY)).insert(db.Box(0, 0, 150, 500))
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(LayoutError, match=f"no diffusion on layer {DIFF[0]}/{DIFF[1]}"):
        gates_of(path, "sky130_fd_sc_hd__empty_1")
