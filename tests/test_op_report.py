"""Operating-point report against direct runs"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from prasize import spice
from prasize.bench.confirm import Point as BenchPoint, corner_header, write_run
from prasize.bench.loop import read_operating_point
from prasize.cli import main
from prasize.design import op_report
from prasize.errors import PrasizeError
from prasize.kits import load_kit

ROOT = Path(__file__).resolve().parents[1]
KIT = "sky130"
# Steps of the direct run's central differences
VGS_STEP_V = 0.005
VDS_STEP_V = 0.01
# Report against the direct run, as a ratio; a factor of 2 or a swapped sign lies far outside.
# The report's gm and gds are the intrinsic device's and the direct run's are the terminals'. At the pass
# device in triode at 2 mA its source and drain resistances take 2% off them, so the slopes get 3%.
ID_TOLERANCE = 2e-3
SLOPE_TOLERANCE = 3e-2

DIRECT_DECK = """\
* one device alone at its operating point
{models}
.temp {temp:g}

* bias the device
VG g 0 {vg:.10g}
VD d 0 {vd:.10g}
XD d g 0 0 {model} W={w:g} L={l:g} nf=1 mult={m} m={m}

.control
set numdgt=10
option numdgt=10
op
set op_plot = $curplot
dc VG {vg_low:.10g} {vg_high:.10g} {vg_step:.10g}
set gate_plot = $curplot
dc VD {vd_low:.10g} {vd_high:.10g} {vd_step:.10g}
set drain_plot = $curplot
let i_a = {{$op_plot}}.i(vd)
let gate_low_a = {{$gate_plot}}.i(vd)[0]
let gate_high_a = {{$gate_plot}}.i(vd)[2]
let drain_low_a = {{$drain_plot}}.i(vd)[0]
let drain_high_a = {{$drain_plot}}.i(vd)[2]
echo "results begin"
print i_a
print gate_low_a
print gate_high_a
print drain_low_a
print drain_high_a
echo "results end"
.endc
.end
"""
DIRECT_NAMES = ("i_a", "gate_low_a", "gate_high_a", "drain_low_a", "drain_high_a")


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    """One run of the report into a scratch folder, its results and its page."""
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    scratch = tmp_path_factory.mktemp("op_report")
    results, page = op_report.op_report(KIT, 1, scratch / "build", scratch / "doc", root=ROOT, progress=print)
    block = op_report.read_block(ROOT, load_kit(KIT))
    return {"results": {result.point.corner_name: result for result in results}, "page": page, "block": block,
            "scratch": scratch}


def device(block, cell, name):
    return next(d for d in block.transistors if d.cell == cell and d.name == name)


def direct_run(folder: Path, kit: dict, result, transistor, vgs_v: float, vds_v: float) -> dict[str, float]:
    """id, gm and gds of the device alone, its source and body at 0 V, from terminal currents."""
    polarity = 1 if kit["gmid"]["hv_nmos"]["inner"].endswith(transistor.model) else -1
    vg, vd = polarity * vgs_v, polarity * vds_v
    corner = result.corner
    text = DIRECT_DECK.format(
        models="\n".join(spice.model_lines(kit, corner.process, corner.res, corner.cap)), temp=corner.temp,
        vg=vg, vd=vd, model=transistor.model, w=transistor.w_um, l=transistor.l_um, m=transistor.count,
        vg_low=vg - VGS_STEP_V, vg_high=vg + VGS_STEP_V, vg_step=VGS_STEP_V,
        vd_low=vd - VDS_STEP_V, vd_high=vd + VDS_STEP_V, vd_step=VDS_STEP_V)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "direct.sp").write_text(text)
    (folder / ".spiceinit").write_text(spice.spiceinit_text(kit) + "set num_threads=1\n")
    log = spice.run_ngspice(spice.find_ngspice(), spice.Run(name=folder.name, folder=folder, deck="direct.sp"))
    values = spice.parse_results(log.read_text(), log, DIRECT_NAMES)
    # The drain source takes the drain current in at its + node.
    return {"id": -polarity * values["i_a"],
            "gm": -(values["gate_high_a"] - values["gate_low_a"]) / (2 * VGS_STEP_V),
            "gds": -(values["drain_high_a"] - values["drain_low_a"]) / (2 * VDS_STEP_V)}


# ---- the report against second runs ---------------------------------------------------------------

def terminal_voltages(result, cell, name, figures) -> tuple[float, float]:
    """VGS and VDS at the terminals in the device's own sense.

    BSIM4 reports them inside the source and drain resistances. The EA's devices carry microamperes, so
    their drop is microvolts, but the pass device's is millivolts, so its voltages come from the nets.
    """
    if cell == "ldo_pass":
        return result.point.vin_v - result.nets["GATE"], result.point.vin_v - result.nets["VOUT"]
    return figures["vgs"], figures["vds"]


@pytest.mark.parametrize("corner, cell, name", [("tt", "ldo_ea", "XMTAIL"), ("tt", "ldo_ea", "XMS1"),
                                                ("tt", "ldo_pass", "XM1"), ("sf_hot", "ldo_pass", "XM1")])
def test_device_against_a_direct_run(report, tmp_path, corner, cell, name):
    kit = load_kit(KIT)
    result = report["results"][corner]
    transistor = device(report["block"], cell, name)
    figures = result.transistors[transistor.path]
    vgs_v, vds_v = terminal_voltages(result, cell, name, figures)
    direct = direct_run(tmp_path / name.lower(), kit, result, transistor, vgs_v, vds_v)
    print(f"{cell} {name} at {corner}: report id {figures['id']:.6g} A, gm {figures['gm']:.6g} S, "
          f"gds {figures['gds']:.6g} S; direct id {direct['id']:.6g} A, gm {direct['gm']:.6g} S, "
          f"gds {direct['gds']:.6g} S")
    assert figures["id"] == pytest.approx(direct["id"], rel=ID_TOLERANCE)
    assert figures["gm"] == pytest.approx(direct["gm"], rel=SLOPE_TOLERANCE)
    assert figures["gds"] == pytest.approx(direct["gds"], rel=SLOPE_TOLERANCE)


def test_branches_add_up_to_the_dc_bench(report, tmp_path):
    kit = load_kit(KIT)
    result = report["results"]["tt"]
    point = BenchPoint(result.corner, 3.3, "1m", 1e-3)
    cells = [ROOT / "netlist" / KIT / f"{cell}.spice" for cell in report["block"].cells + ["ldo"]]
    deck = (ROOT / "benches" / KIT / "dc.sp").read_text()
    init = spice.spiceinit_text(kit) + "set num_threads=1\n"
    run = write_run(tmp_path / "dc", "dc.sp", deck, corner_header(kit, result.corner), cells, point, init)
    spice.run_ngspice(spice.find_ngspice(), run)
    bench = read_operating_point(run.folder / "dc_op.txt")
    print(f"dc bench at tt: iq_ua {bench['iq_ua']:.4f}, vout_v {bench['vout_v']:.5f}; report: branches "
          f"{result.branch_total_a * 1e6:.4f} uA, VOUT {result.nets['VOUT']:.5f} V")
    for branch, amps in result.branches.items():
        print(f"  {branch}: {amps * 1e6:.4f} uA")
    assert result.branch_total_a * 1e6 == pytest.approx(bench["iq_ua"], rel=1e-3)
    assert result.nets["VOUT"] == pytest.approx(bench["vout_v"], abs=1e-5)
    assert result.branches["IBIAS"] == pytest.approx(1e-6, rel=1e-6)


def test_divider_value_against_its_current(report):
    """At 125 C the resistors' temperature coefficients move the divider by 6%, which this catches."""
    result = report["results"]["sf_hot"]
    total_ohms = sum(result.resistors[f"ldo_div.{name}"][0] for name in ("R1", "R2"))
    drawn_ohms = result.nets["VOUT"] / result.branches["ldo_div SENSE"]
    print(f"divider at sf_hot: report {total_ohms:.1f} Ohm, VOUT over its current {drawn_ohms:.1f} Ohm")
    assert total_ohms == pytest.approx(drawn_ohms, rel=1e-4)
    lower_ohms = result.nets["FB"] / result.resistors["ldo_div.R2"][1]
    assert result.resistors["ldo_div.R2"][0] == pytest.approx(lower_ohms, rel=1e-4)


def test_page_names_the_command_and_commit(report):
    text = report["page"].read_text()
    first = text.splitlines()[0]
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    print(first)
    assert first.startswith(f".. Generated by `prasize op-report --kit {KIT}` on commit {head}")
    assert "do not edit" in first
    for cell in report["block"].cells:
        assert f".. list-table:: {cell}, " in text
    assert ".. list-table:: ground current (uA)" in text
    assert text.count("   * - XMTAIL\n") == 2


def test_regions_and_off_devices():
    base = {"id": 1e-6, "vgs": 1.0, "vds": 0.3, "vth": 0.8, "vdsat": 0.1}
    assert op_report.region(base) == "saturation"
    assert op_report.region({**base, "vds": 0.05}) == "triode"
    assert op_report.region({**base, "id": 1e-12, "vgs": 0.1}) == "off"
    # M_P2 carries no DC current, yet its gate drive holds it on
    assert op_report.region({**base, "id": 0.0, "vds": 0.0, "vgs": 1.7}) == "triode"


# ---- failures write nothing ------------------------------------------------------------------------

def copy_tree(tmp_path: Path) -> Path:
    root = tmp_path / "tree"
    shutil.copytree(ROOT / "netlist" / KIT, root / "netlist" / KIT)
    (root / "signoff").mkdir(parents=True)
    shutil.copy(ROOT / "signoff" / f"ldo_{KIT}.limits.toml", root / "signoff")
    return root


def test_a_run_that_does_not_regulate_fails_and_writes_nothing(tmp_path, capsys):
    root = copy_tree(tmp_path)
    path = root / "netlist" / KIT / "ldo_pass.spice"
    path.write_text(path.read_text().replace("mult=40 m=40", "mult=1 m=1"))
    doc = tmp_path / "doc"
    with pytest.raises(PrasizeError, match="does not regulate") as caught:
        op_report.op_report(KIT, 1, tmp_path / "build", doc, root=root, progress=print)
    print(caught.value)
    assert not doc.exists()


def test_a_false_operating_point_fails_and_writes_nothing(tmp_path, monkeypatch):
    """Without gmin or source stepping ngspice falls back on a transient start, which lands far off."""
    original = op_report.corner_header
    monkeypatch.setattr(op_report, "corner_header", lambda kit, corner: original(kit, corner) + [
        ".option noopiter gminsteps=0 srcsteps=0 itl1=3"])
    doc = tmp_path / "doc"
    with pytest.raises(PrasizeError, match="does not regulate") as caught:
        op_report.op_report(KIT, 1, tmp_path / "build", doc, root=ROOT, progress=print)
    print(caught.value)
    assert not doc.exists()


def test_an_ngspice_error_fails_the_command(tmp_path, capsys, monkeypatch):
    root = copy_tree(tmp_path)
    monkeypatch.chdir(root)
    # Give the EA's tail a length that no model bin holds
    path = root / "netlist" / KIT / "ldo_ea.spice"
    path.write_text(path.read_text().replace("W=6 L=4 nf=1 mult=16 m=16", "W=6 L=0.1 nf=1 mult=16 m=16", 1))
    doc = tmp_path / "doc"
    code = main(["op-report", "--kit", KIT, "--jobs", "1", "--build", str(tmp_path / "build"), "--doc", str(doc)])
    err = capsys.readouterr().err
    print(err)
    assert code == 1 and "prasize op-report: error:" in err
    assert not doc.exists()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PrasizeError, match="ngspice not found") as caught:
        op_report.op_report(KIT, 1, tmp_path / "build", tmp_path / "doc", root=ROOT, progress=print)
    print(caught.value)
    assert not (tmp_path / "doc").exists()


# ---- garbled output --------------------------------------------------------------------------------

def garble(report, tmp_path, change) -> Path:
    """A copy of the tt run's log with one change."""
    source = report["results"]["tt"].folder / "ngspice.log"
    log = tmp_path / "ngspice.log"
    log.write_text(change(source.read_text()))
    return log


@pytest.mark.parametrize("what, change, message", [
    ("a number cut short", lambda text: text.replace("m0_id = ", "m0_id = 8.1x", 1), "unparsed line"),
    ("a line missing", lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("m3_gm =")),
     "missing line"),
    ("a nan", lambda text: re.sub(r"c0_capacitance = \S+", "c0_capacitance = nan", text), "not a finite number"),
    ("no end", lambda text: text.replace("results end", ""), "no 'results begin'"),
    ("an error line", lambda text: text.replace("results begin", "Error: singular matrix\nresults begin", 1),
     "singular matrix"),
])
def test_garbled_output_fails(report, tmp_path, what, change, message):
    kit = load_kit(KIT)
    block = report["block"]
    names = tuple(name for name, _ in op_report.readings(kit, block))
    result = report["results"]["tt"]
    log = garble(report, tmp_path, change)
    with pytest.raises(PrasizeError, match=message) as caught:
        op_report.read_run(log, kit, block, names, result.point, result.corner, 1.8)
    print(f"{what}: {caught.value}")


def test_a_sign_swapped_meter_fails(report, tmp_path):
    """A branch read with the wrong sign no longer adds up to the VSS meter."""
    kit = load_kit(KIT)
    block = report["block"]
    names = tuple(name for name, _ in op_report.readings(kit, block))
    result = report["results"]["tt"]
    log = garble(report, tmp_path, lambda text: text.replace("i_ldo_ea_a = ", "i_ldo_ea_a = -", 1))
    with pytest.raises(PrasizeError, match="branches add up") as caught:
        op_report.read_run(log, kit, block, names, result.point, result.corner, 1.8)
    print(caught.value)


def test_an_unknown_kit_fails(tmp_path):
    with pytest.raises(PrasizeError, match="no inner device names") as caught:
        op_report.op_report("sg13g2", 1, tmp_path / "build", tmp_path / "doc", root=ROOT, progress=print)
    print(caught.value)
