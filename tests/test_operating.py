"""Operating points from the gm/ID tables"""

import math
import re
from pathlib import Path

import pytest

from prasize.design import operating as op
from prasize.errors import PrasizeError
from prasize.gmid.table import load_corner

FIXTURE = Path(__file__).resolve().parent / "fixtures" / "gmid_sky130_tt.npz"
# The fixture holds L 0.5 and 1.0 um, VSB 0 and 0.3 V, VDS 0 to 1 V and VGS 0 to 2 V.
SATURATED = dict(l_um=1.0, vds_v=1.0, vsb_v=0.0)


@pytest.fixture(scope="module")
def fixture_tables():
    print(f"loading {FIXTURE.name}")
    return load_corner(FIXTURE)


class SquareLaw:
    """Square-law device per um of W, with a linear body effect and no channel-length modulation."""

    def __init__(self, k_a_v2: float, vt_v: float, gamma: float):
        self.k = k_a_v2
        self.vt = vt_v
        self.gamma = gamma

    def value(self, quantity, *, l_um, vgs_v, vds_v, vsb_v=0.0):
        assert quantity == "id"
        overdrive = vgs_v - self.vt - self.gamma * vsb_v
        if overdrive <= 0:
            return 0.0
        if vds_v >= overdrive:
            return self.k / 2 * overdrive ** 2
        return self.k * (overdrive - vds_v / 2) * vds_v


# ---- current --------------------------------------------------------------------------------

def test_current_scales_the_table_by_width(fixture_tables):
    table = fixture_tables["hv_nmos"]
    per_um = table.value("id", vgs_v=0.9, **SATURATED)
    assert op.current(table, 12.0, 1.0, 0.9, 1.0) == pytest.approx(12.0 * per_um, rel=1e-12)


@pytest.mark.parametrize("vds_v", [0.0, -0.1])
def test_current_at_vds_zero_or_below_is_none(fixture_tables, vds_v):
    assert op.current(fixture_tables["hv_nmos"], 12.0, 1.0, 1.5, vds_v) == 0.0


def test_negative_vgs_clips_to_the_table_at_zero(fixture_tables):
    table = fixture_tables["hv_nmos"]
    at_zero = op.current(table, 12.0, 1.0, 0.0, 1.0)
    assert at_zero == pytest.approx(12.0 * table.value("id", vgs_v=0.0, **SATURATED), rel=1e-12)
    assert op.current(table, 12.0, 1.0, -0.5, 1.0) == at_zero


# ---- VGS for a current ----------------------------------------------------------------------

@pytest.mark.parametrize("role, vgs_v", [("hv_nmos", 0.9), ("hv_nmos", 0.905), ("hv_pmos", 1.337)])
def test_vgs_at_id_round_trips_through_the_table(fixture_tables, role, vgs_v):
    table = fixture_tables[role]
    per_um = table.value("id", vgs_v=vgs_v, **SATURATED)
    assert table.vgs_at_id(per_um, **SATURATED) == pytest.approx(vgs_v, abs=1e-9)


def test_vgs_at_id_reaches_the_top_of_the_table_and_no_further(fixture_tables):
    table = fixture_tables["hv_nmos"]
    top = table.value("id", vgs_v=2.0, **SATURATED)
    assert table.vgs_at_id(top, **SATURATED) == pytest.approx(2.0, abs=1e-9)
    with pytest.raises(PrasizeError, match="lies outside what the table reaches at L 1 um, VDS 1 V"):
        table.vgs_at_id(top * 1.001, **SATURATED)


def test_vgs_at_id_below_the_table_or_garbled_fails(fixture_tables):
    table = fixture_tables["hv_nmos"]
    least = table.value("id", vgs_v=0.0, **SATURATED)
    assert table.vgs_at_id(least * 1.001, **SATURATED) < 0.01
    for per_um in (least, 0.0, -1e-6, math.nan):
        with pytest.raises(PrasizeError, match="lies outside what the table reaches"):
            table.vgs_at_id(per_um, **SATURATED)


def test_vgs_at_id_off_the_grid_or_at_vds_zero_fails(fixture_tables):
    table = fixture_tables["hv_nmos"]
    with pytest.raises(PrasizeError, match=re.escape("L = 4 lies outside the table")):
        table.vgs_at_id(1e-7, l_um=4.0, vds_v=1.0)
    with pytest.raises(PrasizeError, match="no drain current flows at VDS 0"):
        table.vgs_at_id(1e-7, l_um=1.0, vds_v=0.0)


def test_vgs_for_divides_the_current_by_the_width(fixture_tables):
    table = fixture_tables["hv_nmos"]
    vgs = op.vgs_for(table, 12.0, 1.0, 2e-6, 1.0)
    assert op.current(table, 12.0, 1.0, vgs, 1.0) == pytest.approx(2e-6, rel=1e-9)
    assert op.vgs_for(table, 24.0, 1.0, 4e-6, 1.0) == pytest.approx(vgs, abs=1e-12)


# ---- diode ----------------------------------------------------------------------------------

@pytest.mark.parametrize("role, width_um, l_um, current_a", [
    ("hv_nmos", 12.0, 1.0, 1e-6),
    ("hv_nmos", 6.0, 0.5, 4e-6),
    ("hv_pmos", 12.0, 0.5, 0.2e-6),
])
def test_diode_vgs_carries_its_current_at_vds_equal_vgs(fixture_tables, role, width_um, l_um, current_a):
    table = fixture_tables[role]
    vgs = op.diode_vgs(table, width_um, l_um, current_a)
    print(f"{role} {width_um:g}/{l_um:g} um diode at {current_a * 1e6:g} uA: VGS {vgs:.4f} V")
    assert 0.3 < vgs < 1.0
    assert op.current(table, width_um, l_um, vgs, vgs) == pytest.approx(current_a, rel=1e-3)


def test_diode_vgs_rises_with_current(fixture_tables):
    table = fixture_tables["hv_nmos"]
    assert op.diode_vgs(table, 12.0, 1.0, 2e-6) > op.diode_vgs(table, 12.0, 1.0, 1e-6)


# ---- cascode --------------------------------------------------------------------------------

# The fixture's VSB axis stops at 0.3 V, under any cascode source, so the cascode runs on a square law.
CASCODE = SquareLaw(k_a_v2=20e-6, vt_v=0.7, gamma=0.2)


def test_cascode_source_carries_the_target_current():
    source_v = op.cascode_source(CASCODE, 10.0, 1.0, 20e-6, 1.5, 2.0)
    print(f"cascode source {source_v:.5f} V")
    through = op.current(CASCODE, 10.0, 1.0, 1.5 - source_v, 2.0 - source_v, source_v)
    assert through == pytest.approx(20e-6, rel=1e-3)
    # Solve 20 uA = 10 um x 10 uA/V2 x (1.5 - 0.7 - 1.2 s)^2 in saturation, which gives s = (0.8 - sqrt(0.2)) / 1.2.
    assert source_v == pytest.approx((0.8 - math.sqrt(0.2)) / 1.2, abs=1e-5)


def test_cascode_source_at_the_top_when_the_current_is_small():
    # A cascode that carries more than the target even with its source at the gate returns that bound.
    table = SquareLaw(k_a_v2=20e-6, vt_v=-0.5, gamma=0.0)
    assert op.cascode_source(table, 10.0, 1.0, 1e-6, 1.0, 2.0) == 1.0


def test_cascode_that_cannot_carry_the_current_fails():
    with pytest.raises(PrasizeError, match=r"cascode of 10/1 um cannot carry 500 uA with its gate at 1\.500 V"):
        op.cascode_source(CASCODE, 10.0, 1.0, 500e-6, 1.5, 2.0)


# ---- output floor ---------------------------------------------------------------------------

@pytest.mark.parametrize("fraction", [0.9, 0.5])
def test_output_floor_of_an_exponential_stack(fraction):
    def stack(output_v):
        return 4e-6 * (1 - math.exp(-output_v / 0.05))

    # Solve 1 - exp(-v / 50 mV) = fraction (1 - exp(-30)), the share of the current at 1.5 V.
    by_hand = -0.05 * math.log(1 - fraction * (1 - math.exp(-30)))
    floor_v = op.output_floor(fraction, stack)
    print(f"floor at {fraction:g}: {floor_v:.5f} V, by hand {by_hand:.5f} V")
    assert floor_v == pytest.approx(by_hand, abs=2e-5)
    if fraction == 0.9:
        assert floor_v == pytest.approx(0.05 * math.log(10), abs=2e-5)


def test_output_floor_follows_the_high_point():
    def stack(output_v):
        return 1e-6 * min(output_v, 1.0)

    assert op.output_floor(0.9, stack, high_v=1.5) == pytest.approx(0.9, abs=2e-5)
    assert op.output_floor(0.9, stack, high_v=0.5) == pytest.approx(0.45, abs=2e-5)


@pytest.mark.parametrize("stack", [lambda v: 0.0, lambda v: -1e-6, lambda v: math.nan], ids=["none", "negative", "nan"])
def test_output_floor_of_a_stack_drawing_nothing_fails(stack):
    with pytest.raises(PrasizeError, match="the output branch draws no current at 1.5 V"):
        op.output_floor(0.9, stack)


def test_output_floor_of_a_stack_that_never_falls_fails_with_a_message():
    with pytest.raises(PrasizeError):
        op.output_floor(0.9, lambda v: 1e-6)
