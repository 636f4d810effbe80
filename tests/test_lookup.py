import numpy as np
import pytest

from gmid.lookup import Table

N_SLOPE = 1.3
UT = 0.02585
VTH = 0.45
SPECIFIC = 1e-7  # A/um at L = 1 um


def ekv_current(vgs, length):
    """EKV drain current per um, saturated, with a specific current that scales as 1/L."""
    return SPECIFIC / length * np.log1p(np.exp((vgs - VTH) / (2 * N_SLOPE * UT))) ** 2


def ekv_gm(vgs, length):
    x = (vgs - VTH) / (2 * N_SLOPE * UT)
    return (SPECIFIC / length * 2 * np.log1p(np.exp(x)) / (1 + np.exp(-x))
            / (2 * N_SLOPE * UT))


@pytest.fixture
def table_dir(tmp_path):
    lengths = np.array([0.5, 1.0, 2.0])
    vsb = np.array([0.0, 0.2])
    vgs = np.round(np.arange(0.0, 1.8001, 0.005), 6)
    vds = np.array([0.1, 0.9, 1.8])
    grid = np.meshgrid(lengths, vsb, vgs, vds, indexing="ij")
    length, _, gate, _ = grid
    current = ekv_current(gate, length)
    np.savez(tmp_path / "nfet_tt.npz", length=lengths, vsb=vsb, vgs=vgs, vds=vds,
             id=current, gm=ekv_gm(gate, length), gds=current / 20.0,
             cgg=np.full(current.shape, 2e-15), vth=np.full(current.shape, VTH))
    return tmp_path


def test_point_matches_the_analytic_device(table_dir):
    table = Table("nfet", "tt", folder=table_dir)
    bias = table.point(1.0, 0.6, 0.9)
    assert bias["id"] == pytest.approx(ekv_current(0.6, 1.0), rel=2e-3)
    assert bias["gm_id"] == pytest.approx(ekv_gm(0.6, 1.0) / ekv_current(0.6, 1.0), rel=2e-3)
    assert bias["gm_gds"] == pytest.approx(20.0 * bias["gm_id"], rel=1e-9)


def test_point_interpolates_between_lengths(table_dir):
    table = Table("nfet", "tt", folder=table_dir)
    mid = table.point(1.5, 0.6, 0.9)["id"]
    assert ekv_current(0.6, 2.0) < mid < ekv_current(0.6, 1.0)


def test_at_gm_id_finds_the_gate_voltage(table_dir):
    table = Table("nfet", "tt", folder=table_dir)
    vgs = np.linspace(0.3, 1.2, 2001)
    ratio = ekv_gm(vgs, 1.0) / ekv_current(vgs, 1.0)
    for target in (20.0, 10.0, 5.0):
        expected = vgs[np.argmin(np.abs(ratio - target))]
        assert table.at_gm_id(target, 1.0, 0.9)["vgs"] == pytest.approx(expected, abs=3e-3)


def test_width_scales_with_current(table_dir):
    table = Table("nfet", "tt", folder=table_dir)
    width, bias = table.width(40e-9, 20.0, 1.0, 0.9)
    assert width * bias["id"] == pytest.approx(40e-9)
    double, _ = table.width(80e-9, 20.0, 1.0, 0.9)
    assert double == pytest.approx(2 * width)


def test_vgs_for_inverts_the_current(table_dir):
    table = Table("nfet", "tt", folder=table_dir)
    current = ekv_current(0.55, 2.0) * 3.0
    assert table.vgs_for(current, 3.0, 2.0, 0.9) == pytest.approx(0.55, abs=2e-3)


def test_outside_the_table_is_refused(table_dir):
    table = Table("nfet", "tt", folder=table_dir)
    with pytest.raises(ValueError):
        table.point(4.0, 0.6, 0.9)
    with pytest.raises(ValueError):
        table.at_gm_id(60.0, 1.0, 0.9)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        Table("nfet", "tt", folder=tmp_path)


def test_table_without_a_quantity_fails(table_dir):
    with np.load(table_dir / "nfet_tt.npz") as data:
        arrays = {key: data[key] for key in data if key != "gm"}
    np.savez(table_dir / "pfet_tt.npz", **arrays)
    with pytest.raises(ValueError, match="gm"):
        Table("pfet", "tt", folder=table_dir)


def test_table_of_the_wrong_shape_fails(table_dir):
    with np.load(table_dir / "nfet_tt.npz") as data:
        arrays = {key: data[key] for key in data}
    arrays["gds"] = arrays["gds"][:, :, :-1, :]
    np.savez(table_dir / "pfet_tt.npz", **arrays)
    with pytest.raises(ValueError, match="shape"):
        Table("pfet", "tt", folder=table_dir)
