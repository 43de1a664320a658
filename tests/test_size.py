"""LDO sizing"""

import copy
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from prasize.design import nodal
from prasize.design import operating as op
from prasize.design import predict
from prasize.design import size
from prasize.design.description import load_description
from prasize.design.report import budget_table, iq_table, sizes_json, units_table
from prasize.design.size import BudgetMiss, Sized
from prasize.errors import PrasizeError
from prasize.gmid.table import TableSet, load_corner
from prasize.kits import load_kit
from prasize.limits import Corner as LimitsCorner
from prasize.limits import DropoutRow
from prasize.limits import corners as limit_corners
from prasize.limits import read_limits
from prasize.sizes import load_sizes, pass_device

FIXTURE = Path(__file__).resolve().parent / "fixtures" / "gmid_sky130_tt.npz"
DESC = Path("designs/ldo.toml")
SIZES = Path("netlist/sky130/sizes.json")
PATH = str(DESC)
# Passive units at tt, as `prasize size` measures them, rounded.
PASSIVES_TT = {"divider": 39.6e3, "rc1": 39.6e3, "rc2": 3.5e3, "replica": 184.3e3, "a2": 184.3e3,
               "startup": 184.3e3, "cascode": 73.5e3, "cc": 1.25e-12, "replica_cc": 0.8e-12, "cload": 1.818e-12}
RESISTORS = ("divider", "rc1", "rc2", "replica", "a2", "startup", "cascode")
PASSIVES_FF = {name: value * (0.9 if name in RESISTORS else 0.95) for name, value in PASSIVES_TT.items()}


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


@pytest.fixture(scope="module")
def committed_desc():
    return load_description(DESC)


@pytest.fixture
def desc(committed_desc):
    return copy.deepcopy(committed_desc)


@pytest.fixture(scope="module")
def fixture_tables():
    print(f"loading {FIXTURE.name}")
    return load_corner(FIXTURE)


# ---- units ----------------------------------------------------------------------------------

@pytest.mark.parametrize("share, passes", [(0.81, True), (0.79, False), (1.33, True), (1.34, False)])
def test_unit_count_holds_the_tolerance_on_both_sides(share, passes):
    unit = 39.6e3
    if passes:
        assert size.unit_count(share * unit, unit, "comp.rc1.kohm", PATH) == 1
    else:
        with pytest.raises(PrasizeError, match=re.escape(f"{PATH}: key 'comp.rc1.kohm' asks for {share * unit:.4g}")):
            size.unit_count(share * unit, unit, "comp.rc1.kohm", PATH)


@pytest.mark.parametrize("target, unit, count", [(80e3, 39.6e3, 2), (6000e3, 184.3e3, 33), (10e-12, 1.25e-12, 8),
                                                 (3e3, 3.5e3, 1)])
def test_unit_count_takes_the_nearest_whole_count(target, unit, count):
    assert size.unit_count(target, unit, "key", PATH) == count


@pytest.mark.parametrize("target, unit", [(0.0, 39.6e3), (80e3, math.nan)], ids=["zero target", "nan unit"])
def test_unit_count_of_a_garbled_value_fails_naming_the_key(target, unit):
    with pytest.raises(PrasizeError, match="key 'comp.rc1.kohm'"):
        size.unit_count(target, unit, "comp.rc1.kohm", PATH)


# ---- devices --------------------------------------------------------------------------------

@pytest.mark.parametrize("current_a, diode, fingers", [(4e-6, 2, 8), (8e-6, 2, 16), (0.5e-6, 2, 1),
                                                       ((2 + 0.9e-6) * 1e-6, 1, 2)])
def test_mirror_fingers_of_a_whole_ratio(current_a, diode, fingers):
    assert size.mirror_fingers(current_a, 1e-6, diode, "ea.fold_ua", PATH) == fingers


@pytest.mark.parametrize("current_a, diode, shown", [(1.5e-6, 1, "1.5"), ((2 + 1.1e-6) * 1e-6, 1, "2"),
                                                     (0.2e-6, 2, "0.4"), (0.0, 2, "0")])
def test_mirror_fingers_of_a_fractional_ratio_fails(current_a, diode, shown):
    with pytest.raises(PrasizeError, match=re.escape(f"{PATH}: key 'ea.fold_ua' gives {shown} mirror fingers")):
        size.mirror_fingers(current_a, 1e-6, diode, "ea.fold_ua", PATH)


@pytest.mark.parametrize("role, l_um", [("hv_nmos", 1.0), ("hv_pmos", 0.5)])
@pytest.mark.parametrize("share, fingers", [(7.4, 7), (7.6, 8)])
def test_fingers_for_gm_id_carry_the_current(fixture_tables, role, l_um, share, fingers):
    table = fixture_tables[role]
    vgs = table.vgs_at_gm_id(14.0, l_um=l_um, vds_v=size.SIZING_VDS_V)
    finger_a = table.finger_w_um * table.value("id", l_um=l_um, vgs_v=vgs, vds_v=size.SIZING_VDS_V)
    assert table.value("gm_id", l_um=l_um, vgs_v=vgs, vds_v=size.SIZING_VDS_V) == pytest.approx(14.0, rel=0.01)
    current_a = share * finger_a
    got = size.fingers_for_gm_id(table, 14.0, l_um, current_a, "ea.pair", PATH)
    print(f"{role} L {l_um:g} um at gm/ID 14: {finger_a * 1e6:.3f} uA a finger, {got} fingers for {share:g}")
    assert got == fingers
    assert abs(got * finger_a - current_a) <= 0.5 * finger_a


def test_fingers_for_a_small_current_are_one(fixture_tables):
    assert size.fingers_for_gm_id(fixture_tables["hv_nmos"], 14.0, 1.0, 1e-9, "ea.pair", PATH) == 1


@pytest.mark.parametrize("gm_id, l_um, message", [
    (25.0, 1.0, "gm/id = 25 /V lies outside what the table reaches"),
    (14.0, 4.0, "L = 4 lies outside the table"),
])
def test_fingers_for_gm_id_outside_the_table_fails_naming_the_key(fixture_tables, gm_id, l_um, message):
    with pytest.raises(PrasizeError, match=re.escape(f"{PATH}: key 'ea.pair': ") + ".*" + re.escape(message)):
        size.fingers_for_gm_id(fixture_tables["hv_pmos"], gm_id, l_um, 2e-6, "ea.pair", PATH)


def test_device_at_a_length_the_tables_lack_fails(kit, fixture_tables):
    tables = TableSet(kit, {"tt": fixture_tables})
    device = size._mos(kit, "hv_pmos", 1.0, 3, tables)
    assert device == {"model": "sky130_fd_pr__pfet_g5v0d10v5", "role": "hv_pmos", "w_um": 6.0, "l_um": 1.0,
                      "nf": 1, "m": 3}
    with pytest.raises(PrasizeError, match=re.escape("L = 0.7 um for hv_pmos is not a length of the gm/ID tables "
                                                     "(0.5, 1)")):
        size._mos(kit, "hv_pmos", 0.7, 3, tables)


# ---- the pass device ------------------------------------------------------------------------

class LinearTable:
    """Pass device in triode: id per um = k (VSG - VT) VSD, so that the dropout solves by hand."""

    finger_w_um = 6.0
    axes = {"l_um": np.array([0.5])}

    def __init__(self, corner: str, k_a_v2: float, vt_v: float):
        self.corner = corner
        self.k = k_a_v2
        self.vt = vt_v

    def value(self, quantity, *, l_um, vgs_v, vds_v, vsb_v=0.0):
        assert quantity == "id" and l_um == 0.5
        return self.k * max(vgs_v - self.vt, 0.0) * vds_v


def _dropout_by_hand(k, vt, fingers, current_a, floor_v, drain_v, vout_v):
    # Solve W k (u + a) u = I for u = VIN - drain, where a = drain - floor - VT.
    a = drain_v - floor_v - vt
    u = (-a + math.sqrt(a * a + 4 * current_a / (fingers * 6.0 * k))) / 2
    return (drain_v + u - 0.99 * vout_v) * 1000.0


def _fingers_by_hand(k, vt, current_a, floor_v, target_mv, drain_v=1.792, vout_v=1.8):
    # Find the width whose dropout is the target, in fingers of 6 um
    vin = target_mv / 1000.0 + 0.99 * vout_v
    width = current_a / (k * (vin - floor_v - vt) * (vin - drain_v))
    return width / 6.0


def test_dropout_against_a_hand_solution():
    table = LinearTable("tt", 5.6e-5, 0.8)
    got = size.dropout_mv(table, 40, 0.5, 6.0, 2.005e-3, 0.4, 1.792, 1.8, 3.6)
    by_hand = _dropout_by_hand(5.6e-5, 0.8, 40, 2.005e-3, 0.4, 1.792, 1.8)
    print(f"dropout at 40 fingers {got:.3f} mV, by hand {by_hand:.3f} mV")
    assert by_hand == pytest.approx(200.62, abs=0.01)
    assert got == pytest.approx(by_hand, abs=0.1)
    assert size.dropout_mv(table, 41, 0.5, 6.0, 2.005e-3, 0.4, 1.792, 1.8, 3.6) < got - 1.0


def test_dropout_beyond_the_top_of_vin_is_infinite():
    table = LinearTable("tt", 5.6e-5, 0.8)
    assert size.dropout_mv(table, 1, 0.5, 6.0, 2.005e-3, 0.4, 1.792, 1.8, 2.0) == math.inf


STRONG = (5.6e-5, 0.8, 0.40, 5.05e-6)
WEAK = (4.5e-5, 0.9, 0.45, 4.6e-6)


def _pass_world(kit, desc, parameters: dict):
    """Sized, tables, limits corners, floors and divider currents for (k, VT, floor, divider) per corner."""
    sized = Sized(kit=kit, desc=desc, vout_v=1.8, vref_v=0.6)
    tables = TableSet(kit, {name: {"hv_pmos": LinearTable(name, k, vt)} for name, (k, vt, _, _) in parameters.items()})
    corners = [LimitsCorner(name=name, process=name.split("_")[0], temp=27.0) for name in parameters]
    floors = {name: p[2] for name, p in parameters.items()}
    divider_a = {name: p[3] for name, p in parameters.items()}
    return sized, tables, corners, floors, divider_a


@pytest.mark.parametrize("parameters, weakest", [
    ({"tt": STRONG, "ss_hot": WEAK}, "ss_hot"),
    ({"ss_hot": WEAK, "tt": STRONG}, "ss_hot"),
    ({"tt": WEAK, "ss_hot": STRONG}, "tt"),
    ({"ss_hot": STRONG, "tt": WEAK}, "tt"),
], ids=["weak second", "weak first", "tt weak, second", "tt weak, first"])
def test_choose_pass_takes_the_least_count_that_meets_the_weakest_corner(kit, desc, parameters, weakest):
    sized, tables, corners, floors, divider_a = _pass_world(kit, desc, parameters)
    row = DropoutRow(limit_mv=200.0, iload_a=2e-3)
    choice = size.choose_pass(sized, tables, corners, floors, divider_a, row, 3.6)
    needed = {name: _fingers_by_hand(k, vt, 2e-3 + divider, floor, 190.0)
              for name, (k, vt, floor, divider) in parameters.items()}
    print(f"fingers needed by hand: {needed}; chosen {choice['fingers']}")
    assert max(needed, key=needed.get) == weakest
    assert choice["fingers"] == math.ceil(max(needed.values())) == 67
    assert choice["target_mv"] == pytest.approx(190.0)
    assert choice["drain_v"] == pytest.approx(0.99 * 1.8 + 0.010)
    assert max(choice["at_n"].values()) <= 190.0
    assert max(choice["at_n"], key=choice["at_n"].get) == weakest
    assert sized.cells["ldo_pass"]["M1"]["m"] == 67
    k, vt, floor, divider = parameters[weakest]
    one_less = size.dropout_mv(tables.get("hv_pmos", weakest), 66, 0.5, 6.0, 2e-3 + divider, floor, 1.792, 1.8, 3.6)
    assert one_less > 190.0
    assert choice["at_half"][weakest] == pytest.approx(
        _dropout_by_hand(k, vt, 33, 2e-3 + divider, floor, 1.792, 1.8), abs=0.1)


@pytest.mark.parametrize("max_fingers, meets", [(67, True), (66, False)])
def test_choose_pass_stops_at_max_fingers(kit, desc, max_fingers, meets):
    desc["pass"]["max_fingers"] = max_fingers
    sized, tables, corners, floors, divider_a = _pass_world(kit, desc, {"tt": STRONG, "ss_hot": WEAK})
    row = DropoutRow(limit_mv=200.0, iload_a=2e-3)
    if meets:
        assert size.choose_pass(sized, tables, corners, floors, divider_a, row, 3.6)["fingers"] == 67
    else:
        with pytest.raises(BudgetMiss, match=re.escape("budget 'dropout': no pass device up to "
                                                       "pass.max_fingers = 66 meets 190 mV at every corner")):
            size.choose_pass(sized, tables, corners, floors, divider_a, row, 3.6)


def test_choose_pass_of_an_unknown_role_fails(kit, desc):
    desc["pass"]["role"] = "nodevice"
    sized, tables, corners, floors, divider_a = _pass_world(kit, desc, {"tt": STRONG})
    with pytest.raises(PrasizeError, match=re.escape(f"{PATH}: key 'pass.role' is 'nodevice', not a device role")):
        size.choose_pass(sized, tables, corners, floors, divider_a, DropoutRow(200.0, 2e-3), 3.6)


# ---- the lead capacitor ---------------------------------------------------------------------
def _lead_sized(kit, desc, lead: float) -> Sized:
    desc["divider"]["cff_lead"] = lead
    return Sized(kit=kit, desc=desc, vout_v=1.8, vref_v=0.6, cells={"ldo_ea": {"MIN1": _pmos(1.0, 22)}})


def test_lead_capacitor_puts_the_pole_lead_times_above_the_zero(kit, desc, fixture_tables):
    sized = _lead_sized(kit, desc, 1.7)
    c_ff = size.feedforward_f(sized, fixture_tables["hv_pmos"], 3.0)
    c_fb = sized.notes["c_fb_f"]
    upper, lower = 2.0, 1.0
    zero = 1.0 / (upper * c_ff)
    pole = 1.0 / (upper * lower / (upper + lower) * (c_ff + c_fb))
    print(f"C_FB {c_fb * 1e15:.1f} fF, C_FF {c_ff * 1e15:.1f} fF")
    assert 100e-15 < c_fb < 1e-12
    assert pole / zero == pytest.approx(1.7, rel=1e-9)


@pytest.mark.parametrize("lead, passes", [(2.999, True), (3.0, False), (3.001, False), (0.0, False)])
def test_lead_capacitor_holds_the_lead_under_the_divider_gain(kit, desc, fixture_tables, lead, passes):
    sized = _lead_sized(kit, desc, lead)
    if passes:
        assert size.feedforward_f(sized, fixture_tables["hv_pmos"], 3.0) > 0.0
        return
    with pytest.raises(PrasizeError, match=re.escape(f"{PATH}: key 'divider.cff_lead' is {lead!r}")):
        size.feedforward_f(sized, fixture_tables["hv_pmos"], 3.0)


# ---- budgets --------------------------------------------------------------------------------

# Soft-start current in the budget worlds, A
SOFT_START_A = 0.15e-6


def _units(count: int) -> dict:
    return {"model": "sky130_fd_pr__res_high_po_0p35", "w_um": 0.35, "l_um": 38.85, "units": count}


def _pmos(l_um: float, fingers: int) -> dict:
    return {"model": "sky130_fd_pr__pfet_g5v0d10v5", "role": "hv_pmos", "w_um": 6.0, "l_um": l_um, "nf": 1,
            "m": fingers}


def _budget_sized(kit, desc) -> Sized:
    cells = {
        "ldo_bias": {"MP0": _pmos(4.0, 2), "RS": _units(32)},
        "ldo_ea": {"MIN2": _pmos(4.0, 4), "MTAIL": _pmos(4.0, 16)},
        "ldo_ctrl": {"R2L": _units(20), "RREPT": _units(120), "RREPB": _units(60)},
        "ldo_div": {"R1": _units(6), "R2": _units(3)},
        "ldo_comp": {"CC": _units(8)},
    }
    return Sized(kit=kit, desc=desc, vout_v=1.8, vref_v=0.6, cells=cells)


def _corner(name: str, passives: dict) -> predict.Corner:
    return predict.Corner(name=name, passives=dict(passives), bn_v=0.7, bnc_v=1.0, bpc_drop_v=1.2, floor_v=0.3)


@dataclass
class FakePrediction:
    r_c_ohm: float
    c_gd_f: float
    gm_pass_s: float
    pm_deg: float
    r_var_ohm: float
    vctrl_v: float


class FakeDevice:
    def __init__(self, world, corner: str):
        self.world = world
        self.corner = corner

    def value(self, quantity, *, l_um, vgs_v, vds_v, vsb_v=0.0):
        assert quantity == "vdsat"
        return self.world.saturation_v[self.corner]


class World:
    """What check_budgets reads, as knobs: the EA, the pass device, A1, A2 and the loop."""

    def __init__(self, monkeypatch):
        self.gate_drop_v = 1.0
        self.vctrl_v = 1.0
        self.pair_vsg_v = 1.0
        self.saturation_v = {"tt": 0.20, "ff_cold": 0.25}
        self.top_v = {}
        self.r_out_ohm = {}
        self.r_c_ohm = {}
        self.gm_pass_s = {}
        self.pm_top_deg = 90.0
        # R_C, or None for the point itself, where |T| crosses 1 other than once
        self.no_single_crossing = lambda r_c_ohm: False
        self.soft_start_v = {"tt": 1.2, "ff_cold": 1.0}
        self.calls = []
        monkeypatch.setattr(predict, "pass_point", self.pass_point)
        monkeypatch.setattr(predict, "replica_gate", lambda sized, tables, corner, vin_v: vin_v - 1.05)
        monkeypatch.setattr(predict, "a2_output", lambda *args: self.vctrl_v)
        monkeypatch.setattr(predict, "ea_point", self.ea_point)
        monkeypatch.setattr(predict, "predict_point", self.predict_point)
        monkeypatch.setattr(op, "vgs_for", self.vgs_for)
        monkeypatch.setattr(op, "diode_vgs", self.diode_vgs)
        monkeypatch.setattr(size, "soft_start_point", self.soft_start_point)

    def soft_start_point(self, sized, tables, corner, vin_v):
        return self.soft_start_v[corner.name], SOFT_START_A

    def tables(self, kit, names) -> TableSet:
        return TableSet(kit, {n: {"hv_pmos": FakeDevice(self, n), "hv_nmos": FakeDevice(self, n)} for n in names})

    def pass_point(self, sized, tables, corner, vin_v, load_a):
        return {"gate_v": vin_v - self.gate_drop_v}

    def ea_point(self, sized, tables, corner, vin_v, gate_v):
        key = (corner.name, vin_v)
        return {"gm": 1e-4, "r_out": self.r_out_ohm.get(key, 5e6), "top_v": self.top_v.get(key, vin_v - 0.3)}

    def predict_point(self, sized, tables, corner, vin_v, load_a, cc_scale=1.0, r_c_ohm=None):
        key = (corner.name, vin_v, load_a)
        if self.no_single_crossing(r_c_ohm):
            raise nodal.CrossingCount(f"corner {corner.name}: |T| crosses 1 3 times")
        r_c = r_c_ohm if r_c_ohm is not None else self.r_c_ohm.get(key, 4000.0)
        return FakePrediction(r_c_ohm=r_c, c_gd_f=1e-12, gm_pass_s=self.gm_pass_s.get(key, 0.01),
                              pm_deg=self.pm_top_deg - r_c / 100.0, r_var_ohm=1e5, vctrl_v=0.5)

    def vgs_for(self, table, width_um, l_um, current_a, vds_v, vsb_v=0.0):
        self.calls.append(("vgs_for", width_um, l_um, current_a, vds_v))
        return self.pair_vsg_v

    def diode_vgs(self, table, width_um, l_um, current_a, vsb_v=0.0):
        self.calls.append(("diode_vgs", width_um, l_um, current_a))
        return 1.1


def _check(world, kit, desc, passives=None, order=("tt", "ff_cold")):
    passives = passives or {"tt": PASSIVES_TT, "ff_cold": PASSIVES_FF}
    corners = {name: _corner(name, passives[name]) for name in order}
    return size.check_budgets(_budget_sized(kit, desc), world.tables(kit, order), corners, 3.6)


def test_budget_iq_is_the_sum_of_the_branches(kit, desc):
    sized = _budget_sized(kit, desc)
    parts = size.budget_iq(sized, _corner("tt", PASSIVES_TT), 3.6, 1.0, 0.25e-6)
    print(f"Iq by branch at tt, VIN 3.6 V: {parts}")
    # Add IBIAS, three branches, 3.6 V across 32 units of 184.3 kOhm and the soft start's 0.25 uA
    assert parts["bias"] == pytest.approx(1 + 3 + 3.6 / (32 * 184.3e3) * 1e6 + 0.25, rel=1e-9)
    assert parts["bias"] == pytest.approx(4.8604, abs=1e-4)
    # Add the EA's tail and both folding branches
    assert parts["ea"] == pytest.approx(16.0)
    # Add A1, A2's tail, its load and the replica divider
    assert parts["ctrl"] == pytest.approx(8 + 1 + 1.0 / (20 * 184.3e3) * 1e6 + 1.8 / (180 * 184.3e3) * 1e6, rel=1e-9)
    # Put VOUT across 9 divider units
    assert parts["divider"] == pytest.approx(1.8 / (9 * 39.6e3) * 1e6, rel=1e-9)
    assert parts["divider"] == pytest.approx(5.0505, abs=1e-4)
    low = size.budget_iq(sized, _corner("tt", PASSIVES_TT), 2.0, 1.0, 0.25e-6)
    assert low["bias"] == pytest.approx(4 + 2.0 / (32 * 184.3e3) * 1e6 + 0.25, rel=1e-9)


def test_budget_iq_start_up_branch_stops_at_the_branch_current(kit, desc):
    passives = dict(PASSIVES_TT, startup=100e3)
    parts = size.budget_iq(_budget_sized(kit, desc), _corner("tt", passives), 3.6, 1.0, 0.25e-6)
    assert parts["bias"] == pytest.approx(5.25)


def test_budgets_met_report_each_figure(monkeypatch, kit, desc):
    world = World(monkeypatch)
    report = _check(world, kit, desc)
    assert set(report["iq"]) == {("tt", 2.0), ("tt", 3.6), ("ff_cold", 2.0), ("ff_cold", 3.6)}
    # Take VREF and the pair's VSG from 1.98 V, then the tail's saturation
    assert report["headroom"] == pytest.approx({"tt": 0.18, "ff_cold": 0.13})
    assert report["range"][("tt", 2.0)] == pytest.approx(0.7)
    assert report["a1_gain"][("ff_cold", 3.6)] == pytest.approx(500.0)
    # Find the least share where C_C is least
    share, name, vin_v, load_a, r_c, bound = report["lhp"]
    assert (name, vin_v, load_a) == ("ff_cold", 2.0, 0.0)
    assert share == pytest.approx(4000 * 0.01 / (1 + 1 / 9.5), rel=1e-9)
    assert bound == pytest.approx((1 + 1 / 9.5) / 0.01, rel=1e-9)
    # The fake PM of 90 - R_C/100 deg meets 45 deg up to 4.5 kOhm, so 4 kOhm is the largest step that does.
    assert report["mp2"] == (1e5, 4000.0, pytest.approx(4000.0), pytest.approx(50.0), 0.5)
    # Check the devices the headroom reads
    assert ("vgs_for", 24.0, 4.0, 4e-6, 0.8) in world.calls
    assert ("diode_vgs", 12.0, 4.0, 1e-6) in world.calls


def _worst_iq(kit, desc):
    sized = _budget_sized(kit, desc)
    totals = {(name, vin_v): sum(size.budget_iq(sized, _corner(name, passives), vin_v, 1.0, SOFT_START_A).values())
              for name, passives in (("tt", PASSIVES_TT), ("ff_cold", PASSIVES_FF)) for vin_v in (2.0, 3.6)}
    return max(totals.items(), key=lambda item: item[1])


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_budget_iq_limit(monkeypatch, kit, desc, past):
    world = World(monkeypatch)
    (name, vin_v), worst = _worst_iq(kit, desc)
    assert (name, vin_v) == ("ff_cold", 3.6)
    desc["budget"]["iq_max_ua"] = worst + desc["budget"]["iq_margin_ua"] + (-0.01 if past else 0.01)
    if past:
        with pytest.raises(BudgetMiss, match=re.escape(f"budget 'iq': {worst:.2f} uA at ff_cold, VIN 3.6 V")):
            _check(world, kit, desc)
    else:
        assert max(_check(world, kit, desc)["iq"].values()) == pytest.approx(worst)


@pytest.mark.parametrize("part", size.IQ_PARTS)
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_budget_iq_part_limit(monkeypatch, kit, desc, part, past):
    world = World(monkeypatch)
    sized = _budget_sized(kit, desc)
    shares = {(name, vin_v): size.budget_iq(sized, _corner(name, passives), vin_v, 1.0, SOFT_START_A)[part]
              for name, passives in (("tt", PASSIVES_TT), ("ff_cold", PASSIVES_FF)) for vin_v in (2.0, 3.6)}
    (name, vin_v), worst = max(shares.items(), key=lambda item: item[1])
    print(f"iq part {part}: {worst:.3f} uA at {name}, VIN {vin_v:g} V, budget just {'under' if past else 'over'}")
    desc["budget"][f"iq_{part}_ua"] = worst + (-0.01 if past else 0.01)
    if past:
        with pytest.raises(BudgetMiss, match=re.escape(f"budget 'iq_{part}': {worst:.2f} uA at ")):
            _check(world, kit, desc)
    else:
        report = _check(world, kit, desc)
        assert max(parts[part] for parts in report["iq_parts"].values()) == pytest.approx(worst)


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_budget_ea_headroom(monkeypatch, kit, desc, past):
    world = World(monkeypatch)
    world.saturation_v["ff_cold"] = 0.381 if past else 0.379
    if past:
        with pytest.raises(BudgetMiss, match=re.escape("budget 'ea_headroom': at ff_cold, VIN 1.98 V the tail has "
                                                       "380 mV across it and needs 381 mV")):
            _check(world, kit, desc)
    else:
        assert _check(world, kit, desc)["headroom"]["ff_cold"] == pytest.approx(0.001)


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_budget_ea_range(monkeypatch, kit, desc, past):
    world = World(monkeypatch)
    world.top_v[("ff_cold", 3.3)] = 2.3 + (-0.001 if past else 0.001)
    if past:
        with pytest.raises(BudgetMiss, match=re.escape("budget 'ea_range': at ff_cold, VIN 3.3 V, zero load the gate "
                                                       "must reach 2.300 V, above the EA's top 2.299 V")):
            _check(world, kit, desc)
    else:
        assert _check(world, kit, desc)["range"][("ff_cold", 3.3)] == pytest.approx(0.001)


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_budget_a1_gain(monkeypatch, kit, desc, past):
    world = World(monkeypatch)
    world.r_out_ohm[("tt", 3.6)] = 3e6 * (0.999 if past else 1.001)
    if past:
        with pytest.raises(BudgetMiss, match=r"budget 'a1_gain': A1's DC gain is 300 at tt, VIN 3\.6 V .* under "
                                             r"ctrl\.a1_gain_min = 300"):
            _check(world, kit, desc)
    else:
        assert _check(world, kit, desc)["a1_gain"][("tt", 3.6)] == pytest.approx(300.3)


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_budget_startup_hold(monkeypatch, kit, desc, past):
    world = World(monkeypatch)
    # Drop 4.32 V, 1.2 times VIN 3.6 V, across 32 units of 135 kOhm at 1 uA
    ff = dict(PASSIVES_FF, startup=135e3 * (0.999 if past else 1.001))
    passives = {"tt": PASSIVES_TT, "ff_cold": ff}
    if past:
        with pytest.raises(BudgetMiss, match=re.escape("budget 'startup_hold': at ff_cold the pull-down's 4.32 V")):
            _check(world, kit, desc, passives)
    else:
        _check(world, kit, desc, passives)


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
@pytest.mark.parametrize("order", [("tt", "ff_cold"), ("ff_cold", "tt")], ids=["tt_first", "ff_cold_first"])
def test_budget_soft_start(monkeypatch, kit, desc, past, order):
    world = World(monkeypatch)
    # Leave SS 0.3 V above VREF 0.6 V less or more 1 mV at ff_cold, and 0.6 V above at tt
    world.soft_start_v = {"tt": 1.2, "ff_cold": 0.9 + (-0.001 if past else 0.001)}
    if past:
        with pytest.raises(BudgetMiss, match=re.escape("budget 'soft_start': at ff_cold, VIN 1.98 V SS ends at "
                                                       "0.899 V, 299 mV above VREF 0.6 V")):
            _check(world, kit, desc, order=order)
    else:
        report = _check(world, kit, desc, order=order)
        text = budget_table(report, desc)
        print(text)
        assert "soft_start       301.0 mV   SS's final value above VREF at ff_cold" in text


@pytest.mark.parametrize("source_a, by_hand_v", [(0.2e-6, 0.2e-6 * 30 * 150e3), (1e-6, 3.6)],
                         ids=["saturated", "clamped at VIN"])
def test_soft_start_point_by_hand(monkeypatch, kit, desc, source_a, by_hand_v):
    # A source of constant current into 30 units of 150 kOhm ends at I R, or at VIN where I R lies above it
    monkeypatch.setattr(op, "diode_vgs", lambda *args, **kwargs: 1.1)
    monkeypatch.setattr(op, "current", lambda table, width_um, l_um, vgs_v, vds_v, vsb_v=0.0:
                        source_a if vds_v > 0 else 0.0)
    sized = _budget_sized(kit, desc)
    sized.cells["ldo_bias"].update(MPSS=_pmos(8.0, 1), RSS=_units(30))
    tables = TableSet(kit, {"tt": {"hv_pmos": None, "hv_nmos": None}})
    ss_v, current_a = size.soft_start_point(sized, tables, _corner("tt", dict(PASSIVES_TT, startup=150e3)), 3.6)
    print(f"source {source_a * 1e6:g} uA: SS {ss_v:.4f} V against {by_hand_v:.4f} V by hand")
    assert ss_v == pytest.approx(by_hand_v, abs=1e-5)
    assert current_a == pytest.approx(ss_v / (30 * 150e3), rel=1e-9)


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_budget_lhp_zero(monkeypatch, kit, desc, past):
    world = World(monkeypatch)
    # Set the share to 1.2 at tt, where C_C is 10 pF and R_C 4 kOhm
    world.gm_pass_s[("tt", 3.3, 1e-3)] = 1.2 * 1.1 / 4000 * (0.999 if past else 1.001)
    if past:
        with pytest.raises(BudgetMiss, match=re.escape("budget 'lhp_zero': at tt, VIN 3.3 V, load 1 mA R_C is 4000 "
                                                       "Ohm, 1.20 times the bound")):
            _check(world, kit, desc)
    else:
        share, name, *_ = _check(world, kit, desc)["lhp"]
        assert name == "tt" and share == pytest.approx(1.2012)


@pytest.mark.parametrize("order", [("tt", "ff_cold"), ("ff_cold", "tt")], ids=["tt first", "ff_cold first"])
@pytest.mark.parametrize("least", ["tt", "ff_cold"])
def test_budget_lhp_zero_reports_the_least_share_in_either_order(monkeypatch, kit, desc, order, least):
    world = World(monkeypatch)
    other = "ff_cold" if least == "tt" else "tt"
    c_c = {"tt": 10e-12, "ff_cold": 9.5e-12}
    for name, point, share in ((least, (3.6, 2e-3), 1.3), (other, (2.3, 1e-4), 1.5)):
        world.gm_pass_s[(name, *point)] = share * (1 + 1e-12 / c_c[name]) / 4000
    share, name, vin_v, load_a, _, _ = _check(world, kit, desc, order=order)["lhp"]
    assert (name, vin_v, load_a) == (least, 3.6, 2e-3)
    assert share == pytest.approx(1.3)


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_budget_mp2(monkeypatch, kit, desc, past):
    world = World(monkeypatch)
    # Cross 45 deg at R_C 4.5 kOhm, where the fake PM is 90 - R_C/100
    world.r_c_ohm[("ff_cold", 2.0, 2e-3)] = 4501.0 if past else 4499.0
    if past:
        needed = 4501.0 / 2 ** 0.25
        with pytest.raises(BudgetMiss, match=re.escape(f"budget 'mp2': at ff_cold, VIN 2 V, 2 mA, VCTRL 0.500 V "
                                                       f"(A2's floor) gives R_VAR 100000 Ohm and R_C 4501 Ohm, PM 45.0 "
                                                       f"deg; the largest R_C that meets 45 deg: {needed:.0f} Ohm")):
            _check(world, kit, desc)
    else:
        assert _check(world, kit, desc)["mp2"][3] == pytest.approx(45.01)


def test_budget_mp2_with_no_r_c_that_meets_the_target(monkeypatch, kit, desc):
    world = World(monkeypatch)
    world.pm_top_deg = 40.0
    with pytest.raises(BudgetMiss, match="budget 'mp2': .* none in the range searched"):
        _check(world, kit, desc)


def test_budget_mp2_skips_an_r_c_without_one_crossing(monkeypatch, kit, desc):
    # The search's own R_C of 4 kOhm crosses more than once, so the largest step that meets 45 deg is the one below
    world = World(monkeypatch)
    world.no_single_crossing = lambda r_c_ohm: r_c_ohm is not None and 3900.0 < r_c_ohm < 4100.0
    assert _check(world, kit, desc)["mp2"] == (1e5, 4000.0, pytest.approx(4000.0 / 2 ** 0.25), pytest.approx(50.0), 0.5)


def test_budgets_stop_at_a_point_without_one_crossing(monkeypatch, kit, desc):
    world = World(monkeypatch)
    world.no_single_crossing = lambda r_c_ohm: r_c_ohm is None
    with pytest.raises(nodal.CrossingCount, match="crosses 1 3 times"):
        _check(world, kit, desc)


def test_budget_mp2_corner_not_among_the_corners_fails(monkeypatch, kit, desc):
    world = World(monkeypatch)
    desc["budget"]["mp2_corner"] = "ss_hot"
    with pytest.raises(PrasizeError, match=re.escape(f"{PATH}: key 'budget.mp2_corner' is 'ss_hot', not a corner "
                                                     f"(tt, ff_cold)")):
        _check(world, kit, desc)


# ---- sizes.json -----------------------------------------------------------------------------

def _sized_for_json(kit, desc) -> Sized:
    sized = _budget_sized(kit, desc)
    sized.cells["ldo_pass"] = {"M1": _pmos(0.5, 40)}
    return sized


def test_sizes_json_round_trip(tmp_path, kit, desc):
    sized = _sized_for_json(kit, desc)
    path = tmp_path / "sizes.json"
    path.write_text(sizes_json(sized, "prasize size --kit sky130"))
    data = load_sizes(path)
    assert data["generated"] == f"by `prasize size --kit sky130` from {PATH}; do not edit"
    assert (data["kit"], data["vout_v"], data["vref_v"], data["ibias_ua"]) == ("sky130", 1.8, 0.6, 1.0)
    assert data["_path"] == str(path)
    expected = {cell: {name: {k: v for k, v in entry.items() if k != "role"} for name, entry in devices.items()}
                for cell, devices in sized.cells.items()}
    assert data["cells"] == expected
    assert list(data["cells"]) == sorted(expected)
    assert pass_device(data) == {"model": "sky130_fd_pr__pfet_g5v0d10v5", "finger_w_um": 6.0, "l_um": 0.5,
                                      "fingers": 40, "w_um": 240.0}


def _sizes_file(tmp_path, kit, desc, change) -> Path:
    data = json.loads(sizes_json(_sized_for_json(kit, desc), "prasize size --kit sky130"))
    change(data)
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    return path


def _set(cell, name, key, value):
    def change(data):
        data["cells"][cell][name][key] = value
    return change


def _drop(key):
    def change(data):
        del data[key]
    return change


def _drop_entry_key(cell, name, key):
    def change(data):
        del data["cells"][cell][name][key]
    return change


@pytest.mark.parametrize("change, message", [
    (_drop("kit"), "missing key 'kit'"),
    (_drop("vout_v"), "missing key 'vout_v'"),
    (_drop("vref_v"), "missing key 'vref_v'"),
    (_drop("cells"), "missing key 'cells'"),
    (_set("ldo_pass", "M1", "m", 0), "key 'cells.ldo_pass.M1.m' is 0, expected a whole number of at least 1"),
    (_set("ldo_pass", "M1", "m", 2.5), "key 'cells.ldo_pass.M1.m' is 2.5, expected a whole number"),
    (_set("ldo_div", "R1", "units", -3), "key 'cells.ldo_div.R1.units' is -3, expected a whole number"),
    (_drop_entry_key("ldo_div", "R1", "units"), "key 'cells.ldo_div.R1.units' is None"),
    (_set("ldo_pass", "M1", "l_um", -0.5), "ldo_pass.M1 has l_um -0.5, expected a positive number"),
    (_set("ldo_pass", "M1", "w_um", "6"), "ldo_pass.M1 has w_um '6', expected a positive number"),
    (_drop_entry_key("ldo_div", "R2", "l_um"), "ldo_div.R2 has l_um None"),
], ids=["kit", "vout", "vref", "cells", "count 0", "count 2.5", "units -3", "no count", "length -0.5",
        "width text", "no length"])
def test_load_sizes_of_a_bad_entry_fails_naming_it(tmp_path, kit, desc, change, message):
    path = _sizes_file(tmp_path, kit, desc, change)
    with pytest.raises(PrasizeError, match=re.escape(f"{path}: {message}")):
        load_sizes(path)


def test_load_sizes_of_a_boolean_count_fails(tmp_path, kit, desc):
    path = _sizes_file(tmp_path, kit, desc, _set("ldo_pass", "M1", "m", True))
    with pytest.raises(PrasizeError, match="key 'cells.ldo_pass.M1.m' is True"):
        load_sizes(path)


def test_load_sizes_of_a_missing_file_fails(tmp_path):
    path = tmp_path / "sizes.json"
    with pytest.raises(PrasizeError, match=re.escape(f"{path}: sizes not found; run `make size`")):
        load_sizes(path)


def test_load_sizes_of_garbled_json_fails(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text('{"kit": "sky130", "cells": {')
    with pytest.raises(PrasizeError, match=re.escape(f"{path}: not readable JSON")):
        load_sizes(path)


def test_pass_device_of_sizes_without_one_fails(tmp_path, kit, desc):
    def change(data):
        del data["cells"]["ldo_pass"]

    data = load_sizes(_sizes_file(tmp_path, kit, desc, change))
    with pytest.raises(PrasizeError, match=re.escape(f"{data['_path']}: no pass device (cells.ldo_pass.M1)")):
        pass_device(data)


def test_units_table_gives_each_unit_at_each_corner():
    units = {"divider": {"kind": "resistor"}, "cc": {"kind": "capacitor"}}
    passives = {"tt": {"divider": 39616.8, "cc": 1.2656e-12}, "ss_hot": {"divider": 46262.9, "cc": 1.4151e-12}}
    text = units_table(passives, units)
    print(text, end="")
    assert text.splitlines()[1:] == ["  unit             tt   ss_hot",
                                     "  divider       39.62    46.26",
                                     "  cc             1.27     1.42"]


def test_iq_table_gives_each_corner_and_vin():
    report = {"iq": {("tt", 2.0): 35.41, ("tt", 3.6): 35.694, ("ss_hot", 3.6): 34.8, ("ss_hot", 2.0): 34.57}}
    text = iq_table(report, {"tt": 5.0484e-6, "ss_hot": 4.3231e-6})
    print(text, end="")
    assert text.splitlines()[2:] == ["  corner      VIN 2 V  VIN 3.6 V  divider",
                                     "  tt            35.41      35.69     5.05",
                                     "  ss_hot        34.57      34.80     4.32"]


def test_committed_predictions_sit_beside_the_sizes(kit):
    path = SIZES.with_name("predictions.csv")
    lines = path.read_text().splitlines()
    limits_path = Path(kit["limits"])
    corners = [c.name for c in limit_corners(read_limits(limits_path), limits_path)]
    print(f"{path}: {len(lines) - 2} rows for {', '.join(corners)}")
    assert lines[0] == "# generated by `prasize size --kit sky130`; do not edit"
    assert lines[1].split(",") == predict.CSV_COLUMNS
    rows = [line.split(",")[:3] for line in lines[2:]]
    assert rows == [[c, f"{v:g}", f"{i:g}"] for c in corners for v in predict.VIN_V for i in predict.LOAD_A]


def test_committed_sizes_hold_a_pass_device_that_halves(kit, committed_desc):
    data = load_sizes(SIZES)
    device = pass_device(data)
    print(f"{SIZES}: pass device {device['fingers']} fingers of {device['finger_w_um']:g}/{device['l_um']:g} um")
    assert data["kit"] == "sky130"
    assert device["model"] == kit["devices"][committed_desc["pass"]["role"]]
    assert device["l_um"] == committed_desc["pass"]["l_um"]
    assert device["w_um"] == pytest.approx(device["finger_w_um"] * device["fingers"])
    # Keep the count even, since the half-width fault takes fingers // 2 and pass-check predicts at fingers / 2.
    assert device["fingers"] >= 2
    assert device["fingers"] % 2 == 0
    assert device["fingers"] // 2 >= 1
    replica = data["cells"]["ldo_ctrl"]["MP1"]
    assert replica["m"] == max(1, round(device["fingers"] / committed_desc["ctrl"]["replica_ratio"]))


@pytest.mark.parametrize("order", [0, 1], ids=["tt_first", "ff_cold_first"])
def test_budget_table_gives_each_iq_part_at_its_worst(desc, order):
    points = [(("tt", 2.0), {"bias": 4.5, "ea": 16.0, "ctrl": 9.0, "divider": 5.1}),
              (("ff_cold", 3.6), {"bias": 4.7, "ea": 16.0, "ctrl": 8.8, "divider": 5.6})]
    if order:
        points.reverse()
    report = {"iq": {key: sum(parts.values()) for key, parts in points}, "iq_parts": dict(points),
              "headroom": {"tt": 0.1}, "range": {("tt", 3.6): 0.05}, "a1_gain": {("tt", 2.0): 900.0},
              "startup_hold": {"tt": 4.0}, "soft_start": {"tt": 0.5}, "lhp": (3.5, "tt", 2.0, 0.0), "mp2": (900.0, 4000.0, 4000.0, 50.0, 0.1)}
    text = budget_table(report, desc)
    print(text)
    assert "iq_bias           4.70 uA   at ff_cold, VIN 3.6 V; at most 5 uA" in text
    assert "iq_ctrl           9.00 uA   at tt, VIN 2 V; at most 13 uA" in text
    assert "iq_divider        5.60 uA   at ff_cold, VIN 3.6 V; at most 5.7 uA" in text
