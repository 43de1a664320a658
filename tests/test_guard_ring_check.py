"""Guard-ring check on drawn layouts"""

import subprocess
import sys

import pytest

from cases.guard_ring_layouts import N_OUTER, P_OUTER, RingSpec, draw, n_ring, p_ring, shifted
from prasize.errors import PrasizeError
from prasize.kits import load_kit
from prasize.layout.guard_ring_check import check_guard_rings, main

TAP = frozenset({"tap"})
LI1 = frozenset({"li1"})
MET1 = frozenset({"met1"})
NO_MET1 = frozenset({"licon1", "li1"})
# A second n-tap ring inside the first, 0.3 um wide, still around the diffusion (0-6 um x 0-4 um).
INNER_N = (-1200, -1200, 7200, 5200)


def run(tmp_path, rings, name="ldo_pass.gds", **kw):
    return check_guard_rings(draw(tmp_path / name, rings, **kw), "sky130")


def ring(report, kind):
    return next(r for r in report.rings if r.kind == kind)


# Match failure heads by their start, as signoff's fault guard_ring_deleted matches them.
def failures(report, head):
    return [f for f in report.failures if f.startswith(head)]


# ---------------------------------------------------------------- rings present


def test_both_rings_pass(tmp_path):
    report = run(tmp_path, [n_ring(), p_ring()])
    assert report.passed, report.lines()
    assert report.lines()[-1] == "guard ring check: PASS"
    assert ring(report, "n-tap").labels == ["VIN"]
    assert ring(report, "p-tap").labels == ["VSS"]


def test_licon1_count_by_hand(tmp_path):
    """n-tap ring 10.0 um x 8.0 um outer, 0.5 um wide: hole 9.0 um x 7.0 um.

    licon1 0.17 um square, pitch 0.51 um, first and last 0.17 um in from the hole's corners:
    - bottom, top: (9.00 - 2*0.17 - 0.17) / 0.51 = 8.49 / 0.51 = 16.6 -> 16 steps -> 17 licon1 each;
    - left, right: (7.00 - 2*0.17 - 0.17) / 0.51 = 6.49 / 0.51 = 12.7 -> 12 steps -> 13 licon1 each;
    - total 2*17 + 2*13 = 60; none in the corners.
    p-tap ring 13.0 um x 11.0 um outer, 0.5 um wide: hole 12.0 um x 10.0 um:
    - bottom, top: 11.49 / 0.51 = 22.5 -> 23 each; left, right: 9.49 / 0.51 = 18.6 -> 19 each; total 84.
    """
    report = run(tmp_path, [n_ring(), p_ring()])
    n, p = ring(report, "n-tap"), ring(report, "p-tap")
    assert n.licon1_by_side == {"left": 13, "right": 13, "bottom": 17, "top": 17, "corner": 0}
    assert n.licon1_total == 60
    assert p.licon1_by_side == {"left": 19, "right": 19, "bottom": 23, "top": 23, "corner": 0}
    assert p.licon1_total == 84
    assert "guard ring n-tap VIN: closed, 4 sides, 60 licon1" in n.summary


def test_label_on_pin_datatype_passes(tmp_path):
    assert run(tmp_path, [n_ring(label_layer="met1_pin"), p_ring()]).passed


# ---------------------------------------------------------------- open rings


@pytest.mark.parametrize("kind", ["n-tap", "p-tap"])
def test_tap_gap_fails_open(tmp_path, kind):
    rings = [n_ring(gaps=TAP), p_ring()] if kind == "n-tap" else [n_ring(), p_ring(gaps=TAP)]
    report = run(tmp_path, rings)
    assert not report.passed
    assert len(failures(report, f"guard ring open: {kind} ring")) == 1
    assert report.failures == failures(report, f"guard ring open: {kind} ring")
    # The gap is 0.6 um tall, on the right side at mid height (y 2.0 um).
    assert "1.700; " in report.failures[0] and ", 2.300) um" in report.failures[0]


def test_tap_gap_of_one_step_fails(tmp_path):
    """Just past the limit: a 0.005 um gap in the n-tap ring is open; without it the ring is closed."""
    report = run(tmp_path, [n_ring(gaps=TAP, gap_nm=5), p_ring()])
    assert failures(report, "guard ring open: n-tap ring VIN: tap & nsdm loop has a gap")
    assert run(tmp_path, [n_ring(gaps=TAP, gap_nm=0), p_ring()], name="closed.gds").passed


@pytest.mark.parametrize("kind,layer", [("n-tap", "met1"), ("p-tap", "li1")])
def test_metal_gap_fails_open(tmp_path, kind, layer):
    gaps = MET1 if layer == "met1" else LI1
    rings = [n_ring(gaps=gaps), p_ring()] if kind == "n-tap" else [n_ring(), p_ring(gaps=gaps)]
    report = run(tmp_path, rings)
    assert [f.split(" over")[0] for f in report.failures] == [f"guard ring open: {kind} ring {'VIN' if kind == 'n-tap' else 'VSS'}: {layer}"]


def test_no_met1_fails_open_and_not_tied(tmp_path):
    report = run(tmp_path, [n_ring(layers=NO_MET1), p_ring()])
    assert failures(report, "guard ring open: n-tap ring VIN: met1")
    assert failures(report, "guard ring not tied: n-tap ring VIN: no mcon")


# ---------------------------------------------------------------- missing rings


def test_no_rings_fails_missing(tmp_path):
    report = run(tmp_path, [])
    assert failures(report, "guard ring missing: n-tap ring VIN")
    assert failures(report, "guard ring missing: p-tap ring VSS")
    assert "PASS" not in "\n".join(report.lines())


def test_ring_beside_the_device_fails_missing(tmp_path):
    report = run(tmp_path, [n_ring(), RingSpec(kind="p", outer=shifted(P_OUTER, 20000), label="VSS")])
    assert report.failures == failures(report, "guard ring missing: p-tap ring VSS")
    assert len(report.failures) == 1


# ---------------------------------------------------------------- ties


def test_unlabelled_rings_fail_not_tied(tmp_path):
    report = run(tmp_path, [n_ring(label=None), p_ring(label=None)])
    assert len(failures(report, "guard ring not tied:")) == 2
    assert "its net carries no label" in report.failures[0]


def test_swapped_labels_fail_not_tied(tmp_path):
    report = run(tmp_path, [n_ring(label="VSS"), p_ring(label="VIN")])
    assert failures(report, "guard ring not tied: n-tap ring VIN: its net carries VSS")
    assert failures(report, "guard ring not tied: p-tap ring VSS: its net carries VIN")


def test_ring_on_the_gate_net_fails_not_tied(tmp_path):
    report = run(tmp_path, [n_ring(label="GATE"), p_ring()])
    assert report.failures == ["guard ring not tied: n-tap ring VIN: its net carries GATE; expected VIN"]


@pytest.mark.parametrize("count,passes", [(0, False), (1, True)])
def test_licon1_on_each_side(tmp_path, count, passes):
    """Limit: at least one licon1 a side; none on the top side fails, one passes."""
    report = run(tmp_path, [n_ring(licon_limit={"top": count}), p_ring()])
    assert report.passed is passes
    if not passes:
        assert report.failures == ["guard ring not tied: n-tap ring VIN: no licon1 on its top side"]


# ---------------------------------------------------------------- nwell


def test_n_ring_past_nwell_edge_fails(tmp_path):
    """nwell 0.005 um inside the n-tap ring's outer edge: misplaced; flush with it: passes."""
    report = run(tmp_path, [n_ring(), p_ring()], nwell_enclosure_nm=-5)
    assert report.failures and report.failures[0].startswith("guard ring misplaced: n-tap ring VIN: ring extends outside nwell")
    assert run(tmp_path, [n_ring(), p_ring()], name="flush.gds", nwell_enclosure_nm=0).passed


def test_p_ring_over_nwell_fails(tmp_path):
    """p-tap ring hole 0.6 um from the nwell at 0.4 um enclosure; at 1.005 um the nwell reaches 0.005 um into it."""
    report = run(tmp_path, [n_ring(), p_ring()], nwell_enclosure_nm=1005)
    assert report.failures and report.failures[0].startswith("guard ring misplaced: p-tap ring VSS: ring overlaps nwell")
    assert run(tmp_path, [n_ring(), p_ring()], name="touch.gds", nwell_enclosure_nm=1000).passed


# ---------------------------------------------------------------- two loops of a kind, both orders


@pytest.mark.parametrize("good", ["inner", "outer"])
def test_two_n_loops_one_complete_passes(tmp_path, good):
    """A generator's own ring inside the project's: the complete one passes, whichever it is."""
    inner = RingSpec(kind="n", outer=INNER_N, width=300, label="VIN" if good == "inner" else None,
                     layers=RingSpec.layers if good == "inner" else NO_MET1)
    outer = n_ring(label="VIN" if good == "outer" else None, layers=RingSpec.layers if good == "outer" else NO_MET1)
    report = run(tmp_path, [inner, outer, p_ring()])
    assert report.passed, report.lines()
    assert "(2 loops around the diffusion)" in ring(report, "n-tap").summary


@pytest.mark.parametrize("fewer", ["inner", "outer"])
def test_two_n_loops_failing_reports_the_fewest_failures(tmp_path, fewer):
    """No loop passes: the one with fewer failures speaks (no licon1 on top: 1; no met1: 3)."""
    one = dict(licon_limit={"top": 0}, label="VIN")
    three = dict(layers=NO_MET1, label=None)
    inner = RingSpec(kind="n", outer=INNER_N, width=300, **(one if fewer == "inner" else three))
    outer = n_ring(**(one if fewer == "outer" else three))
    report = run(tmp_path, [inner, outer, p_ring()])
    assert report.failures == ["guard ring not tied: n-tap ring VIN: no licon1 on its top side"]


# ---------------------------------------------------------------- bad input


def test_missing_gds_fails(tmp_path):
    with pytest.raises(PrasizeError, match=r"nothere\.gds: GDS file not found"):
        check_guard_rings(tmp_path / "nothere.gds", "sky130")


def test_garbled_gds_fails(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(PrasizeError, match=r"garbled\.gds: not a readable GDS"):
        check_guard_rings(bad, "sky130")


def test_missing_cell_fails(tmp_path):
    gds = draw(tmp_path / "other.gds", [n_ring(), p_ring()], cell="other_top")
    with pytest.raises(PrasizeError, match=r"other\.gds: no cell 'ldo_pass'; cells there: other_top"):
        check_guard_rings(gds, "sky130")


def test_no_device_diffusion_fails(tmp_path):
    gds = draw(tmp_path / "empty.gds", [n_ring(), p_ring()], device=False)
    with pytest.raises(PrasizeError, match=r"empty\.gds: cell 'ldo_pass' has no pass-device diffusion"):
        check_guard_rings(gds, "sky130")


def test_unknown_kit_fails_naming_kits(tmp_path):
    gds = draw(tmp_path / "ldo_pass.gds", [n_ring(), p_ring()])
    with pytest.raises(PrasizeError, match=r"no kit file for 'nokit'; kits there: .*sky130"):
        check_guard_rings(gds, "nokit")


def test_missing_layer_key_fails_naming_it(tmp_path):
    kit = load_kit("sky130")
    del kit["layers"]["nsdm"]
    gds = draw(tmp_path / "ldo_pass.gds", [n_ring(), p_ring()])
    with pytest.raises(PrasizeError, match=r"sky130\.toml: missing key 'layers\.nsdm'"):
        check_guard_rings(gds, kit)


# ---------------------------------------------------------------- command line


def test_cli_pass_exit_0(tmp_path, capsys):
    gds = draw(tmp_path / "ldo_pass.gds", [n_ring(), p_ring()])
    assert main(["--kit", "sky130", str(gds)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("guard ring n-tap VIN: closed, 4 sides, 60 licon1")
    assert out[-1] == "guard ring check: PASS"


def test_cli_ring_failure_exit_1(tmp_path, capsys):
    gds = draw(tmp_path / "ldo_pass.gds", [n_ring()])
    assert main(["--kit", "sky130", str(gds)]) == 1
    out = capsys.readouterr().out
    assert "guard ring missing: p-tap ring VSS" in out
    assert "PASS" not in out


@pytest.mark.parametrize("what", ["missing", "garbled", "nokit", "cell"])
def test_cli_bad_input_exit_2(tmp_path, capsys, what):
    gds = tmp_path / "ldo_pass.gds"
    kit, cell = "sky130", "ldo_pass"
    if what == "garbled":
        gds.write_bytes(b"\x00\x06\x00\x02\xff\xff" * 100)
    elif what == "nokit":
        draw(gds, [n_ring(), p_ring()])
        kit = "nokit"
    elif what == "cell":
        draw(gds, [n_ring(), p_ring()])
        cell = "ldo"
    assert main(["--kit", kit, "--cell", cell, str(gds)]) == 2
    captured = capsys.readouterr()
    assert "PASS" not in captured.out
    assert captured.err.startswith("guard ring check: error: ")
    assert ("nokit" if what == "nokit" else "ldo_pass.gds") in captured.err


def test_cli_as_module(tmp_path):
    """The Makefile's form: python -m prasize.layout.guard_ring_check --kit sky130 GDS."""
    gds = draw(tmp_path / "ldo_pass.gds", [n_ring(gaps=MET1), p_ring()])
    done = subprocess.run([sys.executable, "-m", "prasize.layout.guard_ring_check", "--kit", "sky130", str(gds)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "guard ring open: n-tap ring VIN: met1 over the tap loop has a gap" in done.stdout
    assert "PASS" not in done.stdout
