"""Load-path metal check on drawn layouts"""

import copy
import math

import pytest

from cases.metal.layouts import StandIn, draw
from cases.pass_device_stub import write_pass_sizes
from prasize.errors import PrasizeError
from prasize.kits import expand, load_kit
from prasize.layout.build import build
from prasize.layout.metal_check import check_metal, derated_limits, load_current_a, main

KIT = load_kit("sky130")
# Derated limits at 125 C: the kit's figure at 90 C times 0.28.
DERATED = {"licon1": 0.18 * 0.28, "li1": 0.4 * 0.28, "mcon": 0.36 * 0.28, "met1": 2.8 * 0.28,
           "via": 0.29 * 0.28, "met2": 2.8 * 0.28, "via2": 0.48 * 0.28, "met3": 6.8 * 0.28}


def run(tmp_path, spec=None, name="ldo_pass.gds", kit=KIT, **kw):
    print(f"check {name}")
    return check_metal(draw(tmp_path / name, spec or StandIn()), kit, **kw)


def kit_with(**metal):
    kit = copy.deepcopy(KIT)
    kit["metal"].update(metal)
    return kit


# ---------------------------------------------------------------- limits


def test_limits_are_the_kit_figures_derated_to_125_c():
    limits = derated_limits("sky130")
    assert set(limits) == set(DERATED)
    for layer, value in DERATED.items():
        assert limits[layer].value == pytest.approx(value), layer
        assert limits[layer].temp_c == 125 and limits[layer].source_temp_c == 90
    assert limits["met1"].unit == "mA/um" and limits["via"].unit == "mA/cut"
    assert limits["met1"].source.endswith("sky130_fd_sc_hd__nom.tlef LAYER met1")
    assert limits["li1"].source.startswith("project: The foundry gives no figure for li1")


def test_derating_is_blacks_law_at_the_conservative_end():
    # Equal life at J^-2 exp(Ea/kT) from 90 C to 125 C, at Ea 0.7 and 0.9 eV.
    k = 8.617333e-5
    factor = {ea: math.exp(-ea / (2 * k) * (1 / 363.15 - 1 / 398.15)) for ea in (0.7, 0.9)}
    assert factor[0.7] == pytest.approx(0.374, abs=1e-3)
    assert factor[0.9] == pytest.approx(0.2825, abs=1e-4)
    assert factor[0.9] - 0.01 < KIT["metal"]["derating"] <= factor[0.9]


def test_project_figures_sit_under_the_lef_figures_they_come_from():
    limits = derated_limits("sky130")
    assert limits["licon1"].value <= limits["mcon"].value / 2
    assert limits["li1"].value <= limits["met1"].value * 0.10 / 0.35 / 2 + 1e-12


def test_load_current_is_the_dropout_load_and_the_divider():
    assert load_current_a(KIT) == pytest.approx(2.01e-3)


# ---------------------------------------------------------------- figures


def test_hand_counted_case(tmp_path):
    """20 fingers at 2.01 mA: 0.1005 mA a finger, 0.201 mA an inner column, all 2.01 mA a strip and bus.

    - licon1: 0.201 / 8 = 0.025125 mA a cut; 0.025125 / 0.0504 = 0.4985.
    - li1: licon1 at 0.25 + 0.5 j um, mcon at 0.5 + 1.0 j um; between a licon1 and the next mcon it carries
      one licon1's share, 0.025125 mA in 0.3 um = 0.08375 mA/um; / 0.112 = 0.7478.
    - mcon: 0.201 / 4 = 0.05025 mA a cut; / 0.1008 = 0.4985.
    - met1: the column's 0.201 mA between the diffusion and its strip, in 0.3 um = 0.67 mA/um; / 0.784 = 0.8546.
    - via: 0.201 / 3 = 0.067 mA a cut; / 0.0812 = 0.8251.
    - met2: 2.01 mA in 3.0 um between the last column and the via2 = 0.67 mA/um; / 0.784 = 0.8546.
    - via2: 2.01 / 20 = 0.1005 mA a cut; / 0.1344 = 0.7478.
    - met3: 2.01 mA in 2.0 um = 1.005 mA/um; / 1.904 = 0.5278.
    """
    report = run(tmp_path)
    hand = {"licon1": (0.201, 8, 0.4985), "li1": (0.025125, 0.3, 0.7478), "mcon": (0.201, 4, 0.4985),
            "met1": (0.201, 0.3, 0.8546), "via": (0.201, 3, 0.8251), "met2": (2.01, 3.0, 0.8546),
            "via2": (2.01, 20, 0.7478), "met3": (2.01, 2.0, 0.5278)}
    assert report.fingers == 20
    for net in ("VIN", "VOUT"):
        for layer, (ma, size, ratio) in hand.items():
            place = report.worst_of(net, layer)
            assert place.current_a * 1e3 == pytest.approx(ma, rel=1e-6), (net, layer)
            assert (place.cuts if place.cuts is not None else place.width_um) == pytest.approx(size), (net, layer)
            assert place.ratio == pytest.approx(ratio, abs=1e-4), (net, layer)
    assert report.passed
    assert report.worst.layer in ("met1", "met2") and report.worst.ratio == pytest.approx(0.8546, abs=1e-4)
    assert report.lines()[-1] == "metal check: PASS"


def test_end_column_carries_one_fingers_share(tmp_path):
    report = run(tmp_path)
    # Column 0 is VIN at x 0.25 um, at the row's end.
    end = [p for p in report.places if p.net == "VIN" and p.layer == "met1" and p.x_um == pytest.approx(0.25)]
    assert len(end) == 1 and end[0].current_a == pytest.approx(0.1005e-3)


# ---------------------------------------------------------------- just past a limit


@pytest.mark.parametrize("width, passes", [(2560, False), (2565, True)])
def test_strip_just_past_its_limit_fails(tmp_path, width, passes):
    """VOUT met2 strip carries 2.01 mA; at 0.784 mA/um it needs 2.5638 um: 2.560 is over, 2.565 under."""
    report = run(tmp_path, StandIn(strip_w={"VIN": 3000, "VOUT": width}))
    place = report.worst_of("VOUT", "met2")
    assert place.ratio == pytest.approx(2.01 / (width / 1000) / DERATED["met2"], rel=1e-6)
    assert report.passed is passes
    if not passes:
        assert [(p.net, p.layer) for p in report.over] == [("VOUT", "met2")]
        assert any(line.startswith("metal over limit: VOUT met2 at") for line in report.lines())
        assert report.lines()[-1] == "metal check: FAIL (1 places over the limit)"


@pytest.mark.parametrize("cuts, passes", [(14, False), (15, True)])
def test_via_group_just_past_its_limit_fails(tmp_path, cuts, passes):
    """VOUT via2 group carries 2.01 mA; at 0.1344 mA a cut it needs 14.96 cuts: 14 are over, 15 under."""
    report = run(tmp_path, StandIn(via2={"VIN": 20, "VOUT": cuts}))
    place = report.worst_of("VOUT", "via2")
    assert place.cuts == cuts
    assert place.ratio == pytest.approx(2.01 / cuts / DERATED["via2"], rel=1e-6)
    assert report.passed is passes
    if not passes:
        assert [(p.net, p.layer) for p in report.over] == [("VOUT", "via2")]


@pytest.mark.parametrize("layer, past, under", [
    # li1 carries one licon1's share, 0.025125 mA; at 0.112 mA/um it needs 0.2243 um.
    ("li1", StandIn(li1_w=220), StandIn(li1_w=226)),
    # licon1 carries the column's 0.201 mA; at 0.0504 mA a cut it needs 3.99 cuts. Wide li1 keeps li1 under.
    ("licon1", StandIn(licon=3, li1_w=800), StandIn(licon=4, li1_w=800)),
    # met1 carries the column's 0.201 mA; at 0.784 mA/um it needs 0.2564 um.
    ("met1", StandIn(column_w=254), StandIn(column_w=260)),
])
def test_column_just_past_its_limit_fails(tmp_path, layer, past, under):
    over = run(tmp_path, past, name="past.gds")
    assert sorted({(p.net, p.layer) for p in over.over}) == [("VIN", layer), ("VOUT", layer)]
    assert 1 < over.worst.ratio < 1.35
    fine = run(tmp_path, under, name="under.gds")
    assert fine.passed and fine.worst_of("VOUT", layer).ratio > 0.97


@pytest.mark.parametrize("vin_um, vout_um, worse", [(2.9, 2.8, "VOUT"), (2.8, 2.9, "VIN")])
def test_worst_is_picked_in_both_orders(tmp_path, vin_um, vout_um, worse):
    spec = StandIn(strip_w={"VIN": round(vin_um * 1000), "VOUT": round(vout_um * 1000)})
    report = run(tmp_path, spec)
    assert (report.worst.net, report.worst.layer) == (worse, "met2")
    assert report.worst.ratio == pytest.approx(2.01 / 2.8 / DERATED["met2"], rel=1e-6)
    # VIN takes its current up at the bus left of the row, VOUT right of it.
    assert (report.worst.x_um < 0) is (worse == "VIN")
    assert report.lines()[-2].startswith(f"metal check: worst ratio 0.916, {worse} met2 at")


# ---------------------------------------------------------------- bad input


def test_lef_without_met1_line_fails(tmp_path):
    lines = open(expand(KIT["metal"]["lef"])).read().splitlines(keepends=True)
    start = lines.index("LAYER met1\n")
    cut = next(i for i in range(start, len(lines)) if lines[i].strip().startswith("DCCURRENTDENSITY"))
    lef = tmp_path / "cut.tlef"
    lef.write_text("".join(lines[:cut] + lines[cut + 1:]))
    with pytest.raises(PrasizeError, match=rf"{lef}: LAYER met1 has no DCCURRENTDENSITY AVERAGE line"):
        run(tmp_path, kit=kit_with(lef=str(lef)))


def test_missing_lef_fails(tmp_path):
    lef = tmp_path / "none.tlef"
    with pytest.raises(PrasizeError, match=rf"{lef}: technology LEF not found \(kit key 'metal.lef'\)"):
        run(tmp_path, kit=kit_with(lef=str(lef)))


def test_layer_without_a_limit_fails(tmp_path):
    kit = copy.deepcopy(KIT)
    del kit["metal"]["limits"]["li1"]
    with pytest.raises(PrasizeError, match=r"sky130\.toml: no DC current limit for li1 .*carries the VIN current"):
        run(tmp_path, kit=kit)


def test_project_figure_without_its_reason_fails():
    kit = copy.deepcopy(KIT)
    del kit["metal"]["limits"]["licon1"]["reason"]
    with pytest.raises(PrasizeError, match=r"missing key 'metal.limits.licon1.reason'"):
        derated_limits(kit)


def test_kit_without_the_metal_table_fails(tmp_path):
    kit = copy.deepcopy(KIT)
    del kit["metal"]
    with pytest.raises(PrasizeError, match=r"sky130\.toml: missing table 'metal'"):
        run(tmp_path, kit=kit)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(PrasizeError, match="no kit file for 'nokit'"):
        run(tmp_path, kit="nokit")


def test_gds_without_vout_fails(tmp_path):
    with pytest.raises(PrasizeError, match=r"ldo_pass\.gds: cell 'ldo_pass': no VOUT label"):
        run(tmp_path, StandIn(labels=("VIN",)))


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "ldo_pass.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(PrasizeError, match=rf"{gds}: not a readable GDS"):
        check_metal(gds, KIT)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(PrasizeError, match=r"none\.gds: GDS file not found"):
        check_metal(tmp_path / "none.gds", KIT)


def test_drain_cut_off_from_its_pin_fails(tmp_path):
    pattern = r"no path found: no gate lies between a VIN and a VOUT diffusion \(20 gates, 11 diffusions on VIN, 0 on VOUT\)"
    with pytest.raises(PrasizeError, match=pattern):
        run(tmp_path, StandIn(via2={"VIN": 20, "VOUT": 0}))


def test_path_that_climbs_down_fails(tmp_path):
    # The net is whole, but the current would have to leave the strip downwards; the check follows it upwards only.
    with pytest.raises(PrasizeError, match=r"no path to the VOUT pin: met2 at .* carries 2\.01 mA and no via2"):
        run(tmp_path, StandIn(detour=True))


# ---------------------------------------------------------------- command line


def test_exit_status_follows_the_verdict(tmp_path, capsys):
    good = draw(tmp_path / "good.gds", StandIn())
    over = draw(tmp_path / "over.gds", StandIn(strip_w={"VIN": 3000, "VOUT": 2000}))
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a GDS")
    print("command line on a passing, a failing and a garbled GDS")
    assert main(["--kit", "sky130", str(good)]) == 0
    assert main(["--kit", "sky130", str(over)]) == 1
    assert main(["--kit", "sky130", str(garbled)]) == 2
    out = capsys.readouterr()
    assert "metal check: PASS" in out.out and "metal check: FAIL" in out.out
    assert f"metal check: error: {garbled}: not a readable GDS" in out.err


# ---------------------------------------------------------------- the real pass cell


def test_real_pass_cell_at_20_fingers(tmp_path):
    # Run the real Magic on the kit's generator, as the pass device layout tests do at 40 fingers.
    print("build the pass cell at 20 fingers with Magic")
    sizes = write_pass_sizes(tmp_path / "sizes.json", fingers=20)
    gds, _ = build("sky130", sizes, tmp_path, cells=["ldo_pass"])["ldo_pass"]
    print("check its load path")
    report = check_metal(gds, "sky130")
    print("\n".join(report.lines()))
    assert report.fingers == 20 and report.current_a == pytest.approx(2.01e-3)
    # Every VOUT column is inner, with two fingers' share: 2.01 mA x 2 / 20 = 0.201 mA over its licon1.
    licon = report.worst_of("VOUT", "licon1")
    assert licon.current_a == pytest.approx(0.201e-3, rel=1e-6)
    assert licon.ratio == pytest.approx(0.201 / licon.cuts / DERATED["licon1"], rel=1e-6)
    # All 2.01 mA reaches the VOUT pin on met3.
    assert report.worst_of("VOUT", "met3").current_a == pytest.approx(2.01e-3, rel=1e-6)
    assert report.passed, report.lines()
