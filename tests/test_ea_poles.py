"""EA inner poles"""

import math
from pathlib import Path

import numpy as np
import pytest
import stand_in

from prasize import spice
from prasize.bench import loop
from prasize.design import nodal, predict
from prasize.design import operating as op
from prasize.design.size import Sized
from prasize.kits import load_kit
from tests import direct_run

LIMITS = Path("signoff/ldo_sky130.limits.toml")
CELLS = ("ldo_pass", "ldo_ea", "ldo_comp", "ldo_ctrl", "ldo_div", "ldo_bias", "ldo_cload", "ldo")
VIN_V, LOAD_A = 3.6, 10e-6
# The EA's ports that the AC run holds at their operating point, as the block's operating point names them;
# IBIAS is the block's own pin
PORTS = {"fb": "v(xdut.fb)", "gate": "v(xdut.gate)", "ibias": "v(ibias)", "bp": "v(xdut.bp)",
         "bpc": "v(xdut.bpc)", "bnc": "v(xdut.bnc)", "ss": "v(xdut.ss)"}
# The frequencies where the schematic's EA lags by 7.5 and 13.2 deg, Hz
LAG_HZ = (1e6, 10 ** 6.25)
# The modelled lag within this of the schematic's at LAG_HZ. The two poles leave out about 1.4 deg at 1 MHz,
# the transcapacitance of the pair and of MT2, which the tables do not hold; a flat gm misses by 7.5 deg.
LAG_TOLERANCE_DEG = 2.5

# The tables' figures of whole devices at tt, VIN 3.6 V, 10 uA with GATE at 2.754 V, as predict.ea_point reads
# them: S and F. MC1 and MTC1 carry only the cgd that Y1 takes from them.
FIGURES = {
    "pair": {"gm": 57.02e-6, "gmb": 18.71e-6, "gds": 0.1075e-6, "cgs": 319.4e-15, "cgd": 13.98e-15, "cgg": 419.0e-15},
    "sink": {"gm": 120.5e-6, "gmb": 52.64e-6, "gds": 4.566e-6, "cgs": 570.2e-15, "cgd": 319.9e-15, "cgg": 1013e-15},
    "down": {"gm": 53.27e-6, "gmb": 19.59e-6, "gds": 0.1019e-6, "cgs": 11.01e-15, "cgd": 1.732e-15,
             "cgg": 15.14e-15},
    "top": {"gm": 26.98e-6, "gmb": 9.004e-6, "gds": 0.6676e-6, "cgs": 300.5e-15, "cgd": 15.91e-15, "cgg": 356.6e-15},
    "hv_nmos": {"gm": 52.74e-6, "gmb": 19.40e-6, "gds": 0.1139e-6, "cgs": 11.01e-15, "cgd": 1.745e-15,
                "cgg": 15.15e-15},
    "hv_pmos": {"gm": 45.27e-6, "gmb": 12.75e-6, "gds": 0.4214e-6, "cgs": 9.027e-15, "cgd": 1.296e-15,
                "cgg": 11.55e-15},
}
# The nodes' voltages there: X, Z, the mirror's VSG, and the bias
NODE_X_V, NODE_Z_V, TOP_VSG_V = 0.1694, 3.2855, 1.2867
BNC_V, BPC_DROP_V = 1.0907, 1.5675
# By hand:
# X: (53.27 + 19.59 + 0.1019 + 4.566 + 0.1075) uS = 77.64 uS over (319.9 + 13.98 + 11.01) fF = 344.9 fF,
#    2.251e8 rad/s or 35.83 MHz
# Y1: 26.98 uS over (2 x 356.6 + 1.745 + 1.296) fF = 716.2 fF, 3.767e7 rad/s or 5.996 MHz
P_FOLD = 77.6354e-6 / 344.89e-15
P_MIRROR = 26.98e-6 / 716.241e-15


class Tables:
    """Stands in for the tables: each role is its own name, which the stand-in small_signal reads."""

    def get(self, role: str, corner: str) -> str:
        return role


@pytest.fixture
def sized():
    ea = {name: {"w_um": 6.0, "l_um": l_um, "m": m} for name, l_um, m in
          (("MC1", 1.0, 1), ("MC2", 1.0, 1), ("MTC1", 1.0, 1), ("MTC2", 1.0, 1), ("MT1", 8.0, 4), ("MT2", 8.0, 4))}
    return Sized(kit={}, desc={}, vout_v=1.8, vref_v=0.6, cells={"ldo_ea": ea})


@pytest.fixture
def corner():
    return predict.Corner(name="tt", passives={}, bn_v=0.8374, bnc_v=BNC_V, bpc_drop_v=BPC_DROP_V, floor_v=0.3)


def poles(sized, corner, monkeypatch, figures=FIGURES):
    calls = []

    def small_signal(table, width_um, l_um, vgs_v, vds_v, vsb_v=0.0):
        calls.append((table, width_um, l_um, vgs_v, vds_v, vsb_v))
        return dict(figures[table])

    monkeypatch.setattr(op, "small_signal", small_signal)
    found = predict.ea_poles(sized, Tables(), corner, VIN_V, figures["pair"], figures["sink"], figures["down"],
                             figures["top"], NODE_X_V, NODE_Z_V, TOP_VSG_V)
    return found, calls


# ---- by hand -----------------------------------------------------------------------------------

def test_poles_by_hand(sized, corner, monkeypatch):
    found, _ = poles(sized, corner, monkeypatch)
    print(f"p_fold {found['p_fold']:.5g} rad/s ({found['p_fold'] / (2 * math.pi) / 1e6:.3f} MHz), p_mirror "
          f"{found['p_mirror']:.5g} rad/s ({found['p_mirror'] / (2 * math.pi) / 1e6:.3f} MHz)")
    assert found["p_fold"] == pytest.approx(P_FOLD, rel=1e-4)
    assert found["p_mirror"] == pytest.approx(P_MIRROR, rel=1e-4)
    assert found["p_fold"] / (2 * math.pi) == pytest.approx(35.83e6, rel=1e-3)
    assert found["p_mirror"] / (2 * math.pi) == pytest.approx(5.996e6, rel=1e-3)


def test_poles_read_mc1_and_mtc1_at_y1(sized, corner, monkeypatch):
    # MC1 from X to Y1 and MTC1 from Z to Y1, each with its body at its rail
    _, calls = poles(sized, corner, monkeypatch)
    node_y = VIN_V - TOP_VSG_V
    bpc = VIN_V - BPC_DROP_V
    assert calls == [("hv_nmos", 6.0, 1.0, pytest.approx(BNC_V - NODE_X_V), pytest.approx(node_y - NODE_X_V),
                      pytest.approx(NODE_X_V)),
                     ("hv_pmos", 6.0, 1.0, pytest.approx(NODE_Z_V - bpc), pytest.approx(NODE_Z_V - node_y),
                      pytest.approx(VIN_V - NODE_Z_V))]


@pytest.mark.parametrize("device, figure, pole", [
    ("down", "gmb", "p_fold"), ("down", "gds", "p_fold"), ("sink", "gds", "p_fold"), ("pair", "gds", "p_fold"),
    ("sink", "cgd", "p_fold"), ("pair", "cgd", "p_fold"), ("down", "cgs", "p_fold"), ("top", "gm", "p_mirror"),
    ("top", "cgg", "p_mirror"), ("hv_nmos", "cgd", "p_mirror"), ("hv_pmos", "cgd", "p_mirror")])
def test_each_figure_moves_its_pole(sized, corner, monkeypatch, device, figure, pole):
    # Each figure that enters a node doubled moves its pole, however small its share
    changed = {name: dict(values) for name, values in FIGURES.items()}
    changed[device][figure] *= 2
    found, _ = poles(sized, corner, monkeypatch, changed)
    expected = P_FOLD if pole == "p_fold" else P_MIRROR
    print(f"{device} {figure} doubled: {pole} {found[pole] / expected:.5f} times the hand value")
    assert found[pole] != pytest.approx(expected, rel=1e-4)


def test_ea_point_hands_its_devices_to_the_poles(monkeypatch):
    # ea_point gives the pair, the sink, the NMOS cascode and the mirror's MT2 at its own bias
    handed = {}

    def ea_poles(sized, tables, corner, vin_v, pair, sink, down, top, node_x, node_z, top_vsg):
        handed.update(pair=pair, sink=sink, down=down, top=top, node_x=node_x, node_z=node_z, top_vsg=top_vsg)
        return {"p_fold": 1.0, "p_mirror": 2.0}

    def small_signal(table, width_um, l_um, vgs_v, vds_v, vsb_v=0.0):
        return {"role": table, "w": width_um, "l": l_um, "gm": 1e-6, "gmb": 1e-7, "gds": 1e-9}

    monkeypatch.setattr(predict, "ea_poles", ea_poles)
    monkeypatch.setattr(op, "small_signal", small_signal)
    monkeypatch.setattr(op, "vgs_for", lambda *args, **kwargs: 1.1)
    monkeypatch.setattr(op, "diode_vgs", lambda *args, **kwargs: 1.29)
    monkeypatch.setattr(op, "cascode_source", lambda table, *args: 0.17 if table == "hv_nmos" else 0.31)

    class Pmos(str):
        def value(self, *args, **kwargs):
            return 0.2

    class Roles:
        def get(self, role, corner):
            return Pmos(role)

    widths = {"MIN2": (6.0, 4.0, 11), "MS2": (6.0, 4.0, 16), "MC2": (6.0, 1.0, 1), "MT1": (6.0, 8.0, 4),
              "MT2": (6.0, 8.0, 4), "MTC2": (6.0, 1.0, 1)}
    ea = {name: {"w_um": w, "l_um": l_um, "m": m} for name, (w, l_um, m) in widths.items()}
    sized = Sized(kit={}, desc={"ea": {"tail_ua": 8.0, "fold_ua": 4.0}}, vout_v=1.8, vref_v=0.6,
                  cells={"ldo_ea": ea})
    corner = predict.Corner(name="tt", passives={}, bn_v=0.84, bnc_v=1.09, bpc_drop_v=1.57, floor_v=0.3)
    point = predict.ea_point(sized, Roles(), corner, VIN_V, 2.754)
    assert (point["p_fold"], point["p_mirror"]) == (1.0, 2.0)
    assert (handed["pair"]["role"], handed["pair"]["w"], handed["pair"]["l"]) == ("hv_pmos", 66.0, 4.0)
    assert (handed["sink"]["role"], handed["sink"]["w"], handed["sink"]["l"]) == ("hv_nmos", 96.0, 4.0)
    assert (handed["down"]["role"], handed["down"]["w"], handed["down"]["l"]) == ("hv_nmos", 6.0, 1.0)
    assert (handed["top"]["role"], handed["top"]["w"], handed["top"]["l"]) == ("hv_pmos", 24.0, 8.0)
    assert handed["node_x"] == 0.17
    assert handed["node_z"] == pytest.approx(VIN_V - 0.31)
    assert handed["top_vsg"] == 1.29


# ---- the EA cell against ngspice ---------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The EA cell's transconductance from FB into GATE held at its operating point, tt, VIN 3.6 V, 10 uA."""
    kit = load_kit("sky130")
    corner = direct_run.tt_corner(LIMITS)
    models = [*spice.model_lines(kit, corner.process, corner.res, corner.cap), f".temp {corner.temp:g}"]
    cells = [f".include {Path(f'netlist/sky130/{cell}.spice').resolve()}" for cell in CELLS]

    # Find the EA's ports in the regulating block
    deck = "\n".join(["* the block's operating point at tt, VIN 3.6 V, 10 uA", *models, *cells,
                      "Xdut VIN VOUT VOUT VREF IBIAS 0 ldo", f"VSUP VIN 0 {VIN_V}", "VREF VREF 0 0.6",
                      "IBIAS VIN IBIAS 1u", f"ILOAD VOUT 0 {LOAD_A}", ".control", "op", "echo results begin",
                      "print " + " ".join(PORTS.values()) + " v(vout)", "echo results end",
                      ".endc", ".end", ""])
    folder = tmp_path_factory.mktemp("ea_op")
    print(f"ngspice: the block's operating point in {folder}")
    found = direct_run.run_op(kit, deck, folder, "ea_op")
    ports = {port: found[name] for port, name in PORTS.items()}
    assert found["v(vout)"] == pytest.approx(1.8, abs=0.01)

    # Drive FB with GATE held
    deck = "\n".join(["* the EA cell from FB into GATE", *models, cells[CELLS.index("ldo_ea")],
                      f"VSUP VIN 0 {VIN_V}", "VREF VREF 0 0.6", f"VFB FB 0 dc {ports['fb']!r} ac 1",
                      *(f"V{port.upper()} {port.upper()} 0 {ports[port]!r}" for port in PORTS if port != "fb"),
                      "XEA VIN VREF FB GATE IBIAS BP BPC BNC SS 0 ldo_ea",
                      ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "ac dec 20 1k 10meg",
                      "wrdata ea.txt i(vgate) v(fb)", ".endc", ".end", ""])
    folder = tmp_path_factory.mktemp("ea_ac")
    print(f"ngspice: the EA cell in {folder}, ports {ports}")
    (folder / "ea.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spice.spiceinit_text(kit) + "set num_threads=1\n")
    spice.run_ngspice(spice.find_ngspice(), spice.Run(name="ea_ac", folder=folder, deck="ea.sp"))
    frequency, current, v_fb = loop.read_ac(folder / "ea.txt", ("i(vgate)", "v(fb)"))
    return frequency, current / v_fb


def lag_deg(frequency, gain, hz: float) -> float:
    k = int(np.argmin(np.abs(np.log(frequency / hz))))
    assert frequency[k] == pytest.approx(hz, rel=1e-6)
    return -math.degrees(np.angle(gain[k] / gain[0]))


def ea_network(**poles) -> nodal.Network:
    values = stand_in.case_values(Path(__file__).resolve().parent / "cases" / "nodal" / "saturated.spice")
    return nodal.Network(**dict(values, **poles))


@pytest.mark.parametrize("hz", LAG_HZ)
def test_lag_against_the_ea_cell(schematic, hz):
    frequency, current = schematic
    measured = lag_deg(frequency, current, hz)
    s = 2j * math.pi * frequency
    modelled = lag_deg(frequency, nodal.ea_transconductance(ea_network(p_fold_ea=P_FOLD, p_mirror_ea=P_MIRROR), s), hz)
    fold_only = lag_deg(frequency, nodal.ea_transconductance(ea_network(p_fold_ea=P_FOLD, p_mirror_ea=math.inf), s),
                        hz)
    print(f"{hz / 1e6:.3f} MHz: the EA cell lags by {measured:.2f} deg, the two poles by {modelled:.2f} deg, the "
          f"folding pole alone by {fold_only:.2f} deg")
    assert modelled == pytest.approx(measured, abs=LAG_TOLERANCE_DEG)
    assert fold_only != pytest.approx(measured, abs=LAG_TOLERANCE_DEG)


def test_flat_gm_misses_the_ea_cell(schematic):
    frequency, current = schematic
    flat = ea_network(p_fold_ea=math.inf, p_mirror_ea=math.inf)
    s = 2j * math.pi * frequency
    assert np.all(nodal.ea_transconductance(flat, s) == flat.gm_ea)
    assert lag_deg(frequency, current, LAG_HZ[0]) > LAG_TOLERANCE_DEG
