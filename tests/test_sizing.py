import numpy as np
import pytest

from sizing.netlist import TagError, geometry, parse_tag, rewrite_line, round_width
from sizing.sweep import SweepError, read_sweep
from sizing.tables import TableError, build_table, density_at


def weak_inversion_sweep(slope_factor=1.4, thermal=0.02585, lam=0.5, cgg=1e-14):
    vgs = np.linspace(0.0, 0.4, 81)
    id1 = 1e-9 * np.exp(vgs / (slope_factor * thermal))
    id2 = id1 * (1 + lam * 0.05)
    return vgs, id1, id2, np.full_like(vgs, cgg)


def test_gm_id_of_an_exponential_is_one_over_n_ut():
    vgs, id1, id2, cgg = weak_inversion_sweep()
    table = build_table(vgs, id1, id2, cgg, width_um=10.0, vds_step=0.05)
    expected = 1 / (1.4 * 0.02585)
    assert np.allclose(table["gm_id"][5:-5], expected, rtol=5e-3)
    assert np.allclose(table["id_w"], id1 / 10.0)


def test_gm_gds_and_ft_of_a_known_device():
    vgs, id1, id2, cgg = weak_inversion_sweep(lam=0.5, cgg=2e-14)
    table = build_table(vgs, id1, id2, cgg, width_um=10.0, vds_step=0.05)
    gm_id = 1 / (1.4 * 0.02585)
    assert np.allclose(table["gm_gds"][5:-5], gm_id / 0.5, rtol=5e-3)
    gm = gm_id * id1
    assert np.allclose(table["ft"][5:-5], gm[5:-5] / (2 * np.pi * 2e-14), rtol=5e-3)


def test_density_lookup_inverts_the_curve():
    vgs = np.linspace(0, 1, 201)
    # gm/ID falls from 30 to 5 as the density rises, a monotonic known curve
    density = np.logspace(-9, -5, 201)
    id1 = density * 10.0
    gm_id = np.linspace(30, 5, 201)
    id1 = 1e-8 * np.exp(np.concatenate([[0], np.cumsum(gm_id[:-1] * np.diff(vgs))]))
    table = build_table(vgs, id1, id1 * 1.01, np.full_like(vgs, 1e-14), width_um=10.0)
    for target in (25.0, 12.0, 6.0):
        found = density_at(table, target)
        k = int(np.argmin(np.abs(table["id_w"] - found)))
        assert table["gm_id"][k] == pytest.approx(target, rel=0.02)
    assert density_at(table, 12.0) > 2 * density_at(table, 25.0)


def test_density_outside_the_table_fails():
    vgs, id1, id2, cgg = weak_inversion_sweep()
    table = build_table(vgs, id1, id2, cgg)
    with pytest.raises(TableError):
        density_at(table, 100.0)


@pytest.mark.parametrize("bad", ["length", "nan", "negative", "falling"])
def test_garbled_sweep_fails(bad):
    vgs, id1, id2, cgg = weak_inversion_sweep()
    if bad == "length":
        id1 = id1[:-3]
    elif bad == "nan":
        id1 = id1.copy()
        id1[10] = np.nan
    elif bad == "negative":
        id1 = -id1
    else:
        vgs = vgs[::-1]
    with pytest.raises(TableError):
        build_table(vgs, id1, id2, cgg)


def test_missing_or_garbled_sweep_file_fails(tmp_path):
    with pytest.raises(SweepError):
        read_sweep(tmp_path / "none.dat")
    garbled = tmp_path / "bad.dat"
    garbled.write_text(" v-sweep vgs id1 id2 cgg\n 0 0 1e-9 x 1e-14\n")
    with pytest.raises(SweepError):
        read_sweep(garbled)
    short = tmp_path / "short.dat"
    short.write_text(" v-sweep vgs id1 cgg\n" + " 0 0 1e-9 1e-14\n" * 20)
    with pytest.raises(SweepError):
        read_sweep(short)


LINE = ("xm1 D G S VSS sg13_lv_nmos w=30u l=1u ng=4 as=1p ad=1p ps=1u pd=1u "
        "$ gm/ID 28 at 4.5uA, L 1u: input pair")


def test_tag_is_read():
    tag = parse_tag(LINE, 3)
    assert (tag.gm_id, tag.current, tag.length_um, tag.fingers) == (28.0, 4.5e-6, 1.0, 4)
    assert tag.model == "sg13_lv_nmos"
    assert parse_tag("xm2 D G S VSS sg13_lv_nmos w=1u l=1u $ switch", 4) is None


@pytest.mark.parametrize("comment", [
    "$ gm/ID 28 at 4.5, L 1u: no unit",
    "$ gm/ID x at 4.5uA, L 1u: no number",
    "$ gm/ID 28 4.5uA L 1u no keywords",
    "$ gm/ID 28 at 4.5uA, L 2u: length differs from l=1u",
])
def test_garbled_tag_fails(comment):
    line = "xm1 D G S VSS sg13_lv_nmos w=30u l=1u ng=4 " + comment
    with pytest.raises(TagError):
        parse_tag(line, 1)


def test_tag_on_other_device_fails():
    with pytest.raises(TagError):
        parse_tag("xc1 A B cap_cmim w=5u l=5u $ gm/ID 10 at 1uA, L 1u: cap", 1)


def test_geometry_of_one_finger():
    g = geometry(10.0, 1)
    assert g["as"] == "3.4000p" and g["ps"] == "20.680u" and g["w"] == "10.00u"


def test_rewrite_is_idempotent():
    values = geometry(round_width(37.48, 4), 4)
    once = rewrite_line(LINE, values)
    assert "w=37.48u" in once and "as=" in once and once.endswith("input pair")
    assert rewrite_line(once, values) == once
