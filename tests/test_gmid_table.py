"""gm/ID table lookups and files"""

import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from prasize.errors import PrasizeError
from prasize.gmid.sweep import FORMAT, MANIFEST, QUANTITIES, VDS_V, kit_corners
from prasize.gmid.table import DeviceTable, TableSet, load_corner, load_tables, worst_corner
from prasize.kits import load_kit

FIXTURE = Path(__file__).resolve().parent / "fixtures" / "gmid_sky130_tt.npz"
# The check's saturation point: L 1.0 um, VSB 0.3 V, VDS 1.0 V, as indices into the fixture's axes.
SATURATED = dict(l_um=1.0, vsb_v=0.3, vds_v=1.0)
SATURATED_INDEX = (1, 1, 4)


def _table(role="hv_nmos") -> DeviceTable:
    return load_corner(FIXTURE)[role]


def _with(table: DeviceTable, corner: str, **data) -> DeviceTable:
    return DeviceTable(table.path, table.role, table.model, corner, table.finger_w_um, table.axes,
                       {**table.data, **data})


def _gm_id_curve(table: DeviceTable) -> np.ndarray:
    gm = table.data["gm"][SATURATED_INDEX].astype(np.float64)
    return gm / table.data["id"][SATURATED_INDEX].astype(np.float64)


def _fixture_arrays() -> dict[str, np.ndarray]:
    with np.load(FIXTURE, allow_pickle=False) as archive:
        return {name: archive[name] for name in archive.files}


# ---- lookups ----------------------------------------------------------------------------------

def test_value_at_a_grid_point_is_the_stored_one():
    t = _table()
    stored = t.data["id"][SATURATED_INDEX + (120,)]
    assert stored.dtype == np.float32
    assert t.value("id", vgs_v=float(t.axes["vgs_v"][120]), **SATURATED) == float(stored)


def test_value_between_two_vgs_points_lies_between_them():
    t = _table()
    low, high = (float(t.data["gm"][SATURATED_INDEX + (k,)]) for k in (110, 111))
    got = t.value("gm", vgs_v=1.105, **SATURATED)
    assert min(low, high) < got < max(low, high)
    assert got == pytest.approx((low + high) / 2, rel=1e-9)


@pytest.mark.parametrize("axis, name, value", [
    ("l_um", "L", 0.499), ("l_um", "L", 1.001),
    ("vsb_v", "VSB", -0.001), ("vsb_v", "VSB", 0.301),
    ("vds_v", "VDS", -0.001), ("vds_v", "VDS", 1.001),
    ("vgs_v", "VGS", -0.001), ("vgs_v", "VGS", 2.001),
])
def test_point_just_off_each_axis_fails_naming_it(axis, name, value):
    point = {**SATURATED, "vgs_v": 1.0, axis: value}
    with pytest.raises(PrasizeError, match=re.escape(f"{name} = {value:g} lies outside the table")):
        _table().value("id", **point)


def test_derived_quantities_follow_their_definitions():
    t = _table()
    k = SATURATED_INDEX + (110,)
    gm, current, gds, cgg = (float(t.data[name][k]) for name in ("gm", "id", "gds", "cgg"))
    point = dict(vgs_v=1.10, **SATURATED)
    assert t.value("gm_id", **point) == pytest.approx(gm / current, rel=1e-9)
    assert t.value("gm_gds", **point) == pytest.approx(gm / gds, rel=1e-9)
    # fT of a 1 um device near 1 GHz: a factor of 2 pi or a swapped ratio is off by decades.
    assert t.value("ft", **point) == pytest.approx(gm / (2 * math.pi * cgg), rel=1e-9)
    assert 1e8 < t.value("ft", **point) < 1e10


def test_gm_id_round_trip_gives_vgs_back():
    t = _table()
    gm_id = t.value("gm_id", vgs_v=1.105, **SATURATED)
    vgs = t.vgs_at_gm_id(gm_id, **SATURATED)
    assert vgs == pytest.approx(1.105, abs=1e-3)
    assert t.value_at_gm_id("gm", gm_id, **SATURATED) == t.value("gm", vgs_v=vgs, **SATURATED)


def test_gm_id_above_the_peak_or_below_the_least_fails():
    t = _table()
    curve = _gm_id_curve(t)
    peak = int(np.argmax(curve))
    for gm_id in (curve[peak] + 1e-3, curve[peak:].min() - 1e-3):
        with pytest.raises(PrasizeError, match=re.escape(f"gm/id = {gm_id:g} /V lies outside")):
            t.vgs_at_gm_id(gm_id, **SATURATED)


def test_gm_id_at_vds_zero_fails():
    t = _table()
    with pytest.raises(PrasizeError, match="gm/id is not defined at VDS 0"):
        t.vgs_at_gm_id(10.0, l_um=1.0, vds_v=0.0, vsb_v=0.3)
    with pytest.raises(PrasizeError, match="gm/id is not defined at VDS 0"):
        t.value("gm_id", l_um=1.0, vgs_v=1.0, vds_v=0.0, vsb_v=0.3)


def test_conductance_at_zero_vds_is_the_three_point_derivative():
    t = _table("hv_pmos")
    assert list(t.axes["vds_v"][:3]) == [0.0, 0.005, 0.01]
    i0, i1, i2 = (float(x) for x in t.data["id"][0, 0, :3, 180])
    by_hand = (-3 * i0 + 4 * i1 - i2) / (2 * 0.005)
    assert by_hand > 0
    got = t.conductance_at_zero_vds(l_um=0.5, vgs_v=float(t.axes["vgs_v"][180]), vsb_v=0.0)
    assert got == pytest.approx(by_hand, rel=1e-12)


def test_conductance_needs_vds_steps_0_h_2h():
    t = _table("hv_pmos")
    # Drop VDS 5 mV, so that the axis starts 0, 0.01, 0.05.
    keep = [0, 2, 3, 4]
    cut = DeviceTable(t.path, t.role, t.model, t.corner, t.finger_w_um,
                      {**t.axes, "vds_v": t.axes["vds_v"][keep]},
                      {name: values[:, :, keep, :] if name in QUANTITIES else values
                       for name, values in t.data.items()})
    with pytest.raises(PrasizeError, match="VDS axis must start 0, h, 2h .* it starts 0, 0.01, 0.05"):
        cut.conductance_at_zero_vds(l_um=0.5, vgs_v=1.8)


# ---- gds along VDS ----------------------------------------------------------------------------

SYNTHETIC_AXES = {"l_um": np.array([1.0, 2.0]), "vsb_v": np.array([0.0, 0.3]), "vds_v": np.array(VDS_V),
                  "vgs_v": np.array([0.8, 0.9, 1.0])}
MIDDLES = [(low + high) / 2 for low, high in zip(VDS_V, VDS_V[1:])]


def _synthetic(rolloff) -> DeviceTable:
    """gds = (2 + L)(1 + VGS) rolloff(VDS), stored in single precision as the tables are."""
    l, _, vds, vgs = np.meshgrid(*SYNTHETIC_AXES.values(), indexing="ij")
    gds = ((2 + l) * (1 + vgs) * rolloff(vds)).astype(np.float32)
    return DeviceTable(Path("synthetic.npz"), "hv_nmos", "model", "tt", 6.0, SYNTHETIC_AXES, {"gds": gds})


def _exponential(vds):
    return 1e-6 * np.exp(-vds / 0.25)


def _saturating(vds):
    # The slope of id = I (1 - 0.1 V / (VDS + 0.05 V)), a current that saturates as the drain rises.
    return 1e-7 / (vds + 0.05) ** 2


@pytest.mark.parametrize("rolloff, bound", [(_exponential, 1e-6), (_saturating, 5e-3)],
                         ids=["exponential", "saturating"])
def test_gds_between_vds_rows_follows_the_analytic_form(rolloff, bound):
    table = _synthetic(rolloff)
    worst = 0.0
    for vds in MIDDLES:
        got = table.value("gds", l_um=1.5, vgs_v=0.85, vds_v=vds, vsb_v=0.1)
        worst = max(worst, abs(got / (3.5 * 1.85 * rolloff(vds)) - 1))
    print(f"{rolloff.__name__}: greatest relative error at the middles {worst:.2g}, bound {bound:g}")
    assert worst <= bound


@pytest.mark.parametrize("rolloff", [_exponential, _saturating], ids=["exponential", "saturating"])
def test_straight_line_between_vds_rows_misses_the_analytic_form(rolloff):
    # Hold the analytic forms to a line between the rows, so that the test above can tell the two apart.
    straight = [(rolloff(low) + rolloff(high)) / 2 / rolloff((low + high) / 2) for low, high in zip(VDS_V, VDS_V[1:])]
    print(f"{rolloff.__name__}: a straight line reads up to {max(straight):.3f} times the value")
    assert max(straight) > 1.05


def test_gds_at_a_vds_row_is_linear_in_vgs():
    t = _table()
    low, high = (float(t.data["gds"][SATURATED_INDEX + (k,)]) for k in (110, 111))
    assert t.value("gds", vgs_v=1.105, **SATURATED) == pytest.approx((low + high) / 2, rel=1e-9)


def test_other_quantities_stay_linear_between_vds_rows():
    t = _table()
    for name in ("id", "gm", "cgg"):
        rows = t.data[name][1, 1, 3:5, 110].astype(np.float64)
        got = t.value(name, l_um=1.0, vgs_v=1.1, vds_v=0.525, vsb_v=0.3)
        assert got == pytest.approx((rows[0] + rows[1]) / 2, rel=1e-9)


def test_gds_not_positive_beside_the_point_fails_naming_it():
    table = _synthetic(_exponential)
    table.data["gds"][:, :, 10, :] = 0.0
    with pytest.raises(PrasizeError, match=r"gds is not positive on the grid beside L 1\.5 um, VSB 0\.1 V, "
                                           r"VDS 0\.7 V, VGS 0\.85 V"):
        table.value("gds", l_um=1.5, vgs_v=0.85, vds_v=0.7, vsb_v=0.1)


def test_gds_off_the_vds_grid_fails():
    with pytest.raises(PrasizeError, match=r"VDS = 3\.601 lies outside the table \(0 to 3\.6\)"):
        _synthetic(_exponential).value("gds", l_um=1.5, vgs_v=0.85, vds_v=3.601, vsb_v=0.1)


# ---- bad files --------------------------------------------------------------------------------

def _npy_instead(path: Path) -> None:
    # np.save appends .npy to a bare name, so write through an open file.
    with open(path, "wb") as stream:
        np.save(stream, np.zeros(3))


@pytest.mark.parametrize("write, message", [
    (lambda p: p.write_bytes(FIXTURE.read_bytes()[:FIXTURE.stat().st_size // 2]), "not a readable table"),
    (lambda p: p.write_bytes(bytes(range(256)) * 4), "not a readable table"),
    (_npy_instead, "not a readable table"),
], ids=["truncated", "garbage", "npy"])
def test_unreadable_file_fails_naming_it(tmp_path, write, message):
    path = tmp_path / "tt.npz"
    write(path)
    with pytest.raises(PrasizeError, match=re.escape(f"{path}: ") + message):
        load_corner(path)


def test_missing_file_fails_naming_it(tmp_path):
    path = tmp_path / "tt.npz"
    with pytest.raises(PrasizeError, match=re.escape(f"{path}: table not found")):
        load_corner(path)


def _drop_gm(arrays):
    del arrays["hv_nmos.gm"]


def _cut_gm(arrays):
    arrays["hv_nmos.gm"] = arrays["hv_nmos.gm"][..., :-1]


def _nan_in_cgg(arrays):
    arrays["hv_pmos.cgg"] = arrays["hv_pmos.cgg"].copy()
    arrays["hv_pmos.cgg"][1, 0, 2, 50] = np.nan


def _other_format(arrays):
    arrays["format"] = np.array("prasize-gmid-0")


@pytest.mark.parametrize("change, message", [
    (_drop_gm, "missing array 'hv_nmos.gm'"),
    (_cut_gm, r"array 'hv_nmos.gm' has shape \(2, 2, 5, 200\), the axes give \(2, 2, 5, 201\)"),
    (_nan_in_cgg, "array 'hv_pmos.cgg' holds a value that is not finite"),
    (_other_format, "format is 'prasize-gmid-0', expected 'prasize-gmid-1'"),
], ids=["missing array", "wrong shape", "nan", "format"])
def test_damaged_array_fails_naming_the_file(tmp_path, change, message):
    arrays = _fixture_arrays()
    change(arrays)
    path = tmp_path / "tt.npz"
    np.savez(path, **arrays)
    with pytest.raises(PrasizeError, match=re.escape(f"{path}: ") + message):
        load_corner(path)


# ---- the manifest -----------------------------------------------------------------------------

def _manifest(tmp_path, text: str) -> Path:
    folder = tmp_path / "gmid" / "sky130"
    folder.mkdir(parents=True)
    arrays = _fixture_arrays()
    for corner in kit_corners(load_kit("sky130")):
        np.savez(folder / f"{corner.name}.npz", **{**arrays, "corner": np.array(corner.name)})
    (folder / MANIFEST).write_text(text)
    return folder / MANIFEST


def _manifest_text(corners: list[str]) -> str:
    return json.dumps({"format": FORMAT, "kit": "sky130", "corners": corners, "roles": ["hv_nmos", "hv_pmos"],
                       "files": [f"{c}.npz" for c in corners]})


def test_full_manifest_loads_every_corner(tmp_path):
    kit = load_kit("sky130")
    names = [c.name for c in kit_corners(kit)]
    _manifest(tmp_path, _manifest_text(names))
    tables = load_tables(kit, tmp_path)
    assert tables.corners == names
    assert tables.get("hv_pmos", names[-1]).model == "sky130_fd_pr__pfet_g5v0d10v5"


def test_file_of_another_corner_fails(tmp_path):
    path = _manifest(tmp_path, _manifest_text([c.name for c in kit_corners(load_kit("sky130"))]))
    shutil.copyfile(FIXTURE, path.parent / "ss_hot.npz")
    with pytest.raises(PrasizeError, match=r"ss_hot\.npz: holds kit sky130, corner tt, not kit sky130, corner ss_hot"):
        load_tables(load_kit("sky130"), tmp_path)


def test_interrupted_build_without_manifest_fails(tmp_path):
    path = _manifest(tmp_path, "")
    path.unlink()
    with pytest.raises(PrasizeError, match=re.escape(f"{path}: not found, so the table build did not finish")):
        load_tables(load_kit("sky130"), tmp_path)


def test_garbled_manifest_fails(tmp_path):
    path = _manifest(tmp_path, '{"format": "prasize-gmid-1", "kit": ')
    with pytest.raises(PrasizeError, match=re.escape(f"{path}: not readable JSON")):
        load_tables(load_kit("sky130"), tmp_path)


def test_manifest_with_other_corners_fails(tmp_path):
    path = _manifest(tmp_path, _manifest_text(["tt"]))
    with pytest.raises(PrasizeError, match=re.escape(f"{path}: corners ['tt'] differ from the limits file's")):
        load_tables(load_kit("sky130"), tmp_path)


# ---- the worst corner -------------------------------------------------------------------------

@pytest.mark.parametrize("values, sense, pick", [
    ({"tt": 1.0, "ss_hot": 0.5}, "least", ("ss_hot", 0.5)),
    ({"ss_hot": 0.5, "tt": 1.0}, "least", ("ss_hot", 0.5)),
    ({"tt": 1.0, "ff_cold": 2.0}, "greatest", ("ff_cold", 2.0)),
    ({"ff_cold": 2.0, "tt": 1.0}, "greatest", ("ff_cold", 2.0)),
    ({"tt": 1.0, "ss_hot": 1.0}, "least", ("tt", 1.0)),
    ({"ss_hot": 1.0, "tt": 1.0}, "greatest", ("ss_hot", 1.0)),
])
def test_worst_corner_follows_the_value(values, sense, pick):
    assert worst_corner(values, sense) == pick


@pytest.mark.parametrize("values, sense, message", [
    ({}, "least", "no corner values"),
    ({"tt": 1.0, "ss_hot": math.nan}, "least", "corner ss_hot: value nan is not a finite number"),
    ({"tt": 1.0}, "worst", "sense is 'worst', expected one of least, greatest"),
])
def test_worst_corner_of_bad_values_fails(values, sense, message):
    with pytest.raises(PrasizeError, match=message):
        worst_corner(values, sense)


def test_table_set_worst_picks_the_changed_corner_in_either_order():
    kit = load_kit("sky130")
    base = load_corner(FIXTURE)
    hot = {role: _with(t, "hot", gm=t.data["gm"] * np.float32(0.9)) for role, t in base.items()}
    point = dict(vgs_v=1.105, **SATURATED)
    low = hot["hv_nmos"].value("gm", **point)
    high = base["hv_nmos"].value("gm", **point)
    for tables in ({"tt": base, "hot": hot}, {"hot": hot, "tt": base}):
        found = TableSet(kit, tables)
        assert found.worst("hv_nmos", "gm", "least", **point) == ("hot", low)
        assert found.worst("hv_nmos", "gm", "greatest", **point) == ("tt", high)


# ---- noise ------------------------------------------------------------------------------------

NOISY = dict(l_um=1.0, vsb_v=0.3, vds_v=1.0)


def test_noise_between_two_vgs_points_is_their_geometric_mean():
    table = _table()
    vgs = table.axes["noise_vgs_v"]
    k = int(np.argmin(np.abs(vgs - 1.0)))
    stored = table.data["flicker_noise"][1, 1, -1, k:k + 2].astype(np.float64)
    middle = (vgs[k] + vgs[k + 1]) / 2
    got = table.value("flicker_noise", vgs_v=middle, **NOISY)
    print(f"flicker at VGS {middle:g} V: {got:.4g} A^2/Hz/um between {stored[0]:.4g} and {stored[1]:.4g}")
    assert got == pytest.approx(math.sqrt(stored[0] * stored[1]), rel=1e-6)


def test_noise_density_adds_the_shaped_flicker():
    table = _table("hv_pmos")
    point = dict(vgs_v=1.2, **NOISY)
    white = table.value("thermal_noise", **point)
    flicker = table.value("flicker_noise", **point)
    exponent = table.value("flicker_exponent", **point)
    print(f"hv_pmos at VGS 1.2 V: white {white:.4g}, flicker {flicker:.4g} A^2/Hz/um at 1 Hz, exponent {exponent:.3f}")
    assert 0.5 < exponent < 1.5
    assert table.noise_density(1e3, **point) == pytest.approx(white + flicker / 1e3 ** exponent, rel=1e-12)


def test_noise_below_its_vds_grid_fails_naming_the_axis():
    table = _table()
    with pytest.raises(PrasizeError, match=r"VDS = 0\.01 lies outside the table \(0\.05 to 1\)"):
        table.value("thermal_noise", l_um=1.0, vgs_v=1.0, vds_v=0.01, vsb_v=0.3)


@pytest.mark.parametrize("quantity", ["thermal_noise", "flicker_noise", "flicker_exponent"])
def test_table_without_noise_stops_a_noise_reader_naming_file_and_quantity(tmp_path, quantity):
    arrays = {name: value for name, value in _fixture_arrays().items()
              if not name.endswith(("_noise", "flicker_exponent", "noise_vds_v", "noise_vgs_v"))}
    path = tmp_path / "tt.npz"
    np.savez(path, **arrays)
    table = load_corner(path)["hv_nmos"]
    print(f"table without noise: {path}")
    assert table.value("id", l_um=1.0, vgs_v=1.0, vds_v=1.0, vsb_v=0.3) > 0
    with pytest.raises(PrasizeError, match=re.escape(f"{path} (hv_nmos, tt): no '{quantity}' in the table, which "
                                                     f"was built before the tables held noise; rebuild it with "
                                                     f"`make tables`")):
        table.value(quantity, l_um=1.0, vgs_v=1.0, vds_v=1.0, vsb_v=0.3)
