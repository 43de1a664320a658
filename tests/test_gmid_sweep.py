"""gm/ID table sweeps"""

import os
import re
import stat
from pathlib import Path

import numpy as np
import pytest

from prasize.errors import PrasizeError
from prasize.gmid import sweep
from prasize.kits import load_kit

SKY130 = Path("prasize/kits/sky130.toml")
TABLE = Path("runs/hv_pmos-tt/table.txt")
SECTIONS = {"sky130": "ss", "sg13g2": "mos_ss"}


def _kit_with(tmp_path, old: str, new: str) -> dict:
    text = SKY130.read_text()
    assert old in text
    (tmp_path / "sky130.toml").write_text(text.replace(old, new, 1))
    return load_kit("sky130", kit_dir=tmp_path)


# ---- the kit file -----------------------------------------------------------------------------

def test_device_not_in_the_kit_names_those_there():
    with pytest.raises(PrasizeError, match=r"sky130\.toml: no device 'lv_nmos'; devices there: hv_nmos, hv_pmos"):
        sweep.device(load_kit("sky130"), "lv_nmos")


@pytest.mark.parametrize("old, new, message", [
    ("l_um = [0.5, 0.6,", "l_um = [0.6,", "runs 0.6 to 8.0 um, expected the kit's minimum 0.5 um to 8 um"),
    ("4.0, 6.0, 8.0]", "4.0, 6.0]", "runs 0.5 to 6.0 um, expected the kit's minimum 0.5 um to 8 um"),
])
def test_lengths_off_the_kit_minimum_or_8_um_fail(tmp_path, old, new, message):
    kit = _kit_with(tmp_path, old, new)
    with pytest.raises(PrasizeError, match=re.escape(f"key 'gmid.hv_pmos.l_um' {message}")):
        sweep.devices(kit)


def test_bad_polarity_fails(tmp_path):
    kit = _kit_with(tmp_path, 'polarity = "p"', 'polarity = "q"')
    with pytest.raises(PrasizeError, match="key 'gmid.hv_pmos.polarity' is 'q', expected 'n' or 'p'"):
        sweep.device(kit, "hv_pmos")


def test_missing_parameter_key_names_it(tmp_path):
    kit = _kit_with(tmp_path, 'gmb = "gmbs"\n', "")
    with pytest.raises(PrasizeError, match=r"sky130\.toml: missing key 'gmid\.parameters\.gmb'"):
        sweep.parameters(kit)


def test_made_up_kit_fails():
    with pytest.raises(PrasizeError, match="no kit file for 'nokit'"):
        load_kit("nokit")


# ---- the deck ---------------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("role", ["hv_nmos", "hv_pmos"])
def test_sweep_deck_biases_every_length_at_the_corner(kit_name, role):
    kit = load_kit(kit_name)
    dev = sweep.device(kit, role)
    corner = next(c for c in sweep.kit_corners(kit) if c.name == "ss_hot")
    deck = sweep.sweep_deck(kit, dev, corner)
    print(f"{kit_name} {role}: {len(deck.splitlines())} deck lines")
    suffix = kit["gmid"]["size_suffix"]

    # Check one instance per length
    found = re.findall(r"^XL(\d+) d g 0 b (\S+) W=\S+ L=(\S+) ", deck, re.M)
    assert found == [(str(k), dev.model, f"{length:g}{suffix}") for k, length in enumerate(dev.l_um)]

    # Check the gate, bulk and drain signs
    sign = 1 if role == "hv_nmos" else -1
    assert f"\ndc VG 0 {sign * 3.6:g} {sign * 0.01:g}\n" in deck
    bulk = [float(x) for x in re.search(r"^foreach vb (.+)$", deck, re.M).group(1).split()]
    assert bulk == pytest.approx([-sign * v for v in sweep.VSB_V])
    assert all(sign * v <= 0 for v in bulk)
    noise_drain, drain = ([float(x) for x in line.split()] for line in re.findall(r"^foreach vd (.+)$", deck, re.M))
    assert noise_drain == pytest.approx([sign * v for v in sweep.NOISE_VDS_V])
    assert drain == pytest.approx([sign * v for v in sweep.VDS_V])

    # Check the model section and temperature
    assert re.search(rf'^\.lib "\S+" {SECTIONS[kit_name]}$', deck, re.M)
    assert "\n.option temp=125\n" in deck


# ---- the output -------------------------------------------------------------------------------

def _code(p, k, i, j, g):
    return p * 1000 + k * 100 + i * 10 + j + g * 1e-3


def _sweep_text(dev, count: int, vsb_v: tuple, vds_v: tuple) -> str:
    names = sweep.vectors(dev, sweep.parameters(load_kit("sky130")), count)
    lines = []
    for i, vsb in enumerate(vsb_v):
        for j, vds in enumerate(vds_v):
            lines.append(" ".join(["v-sweep", *names]))
            for g, vgs in enumerate(sweep.vgs_axis()):
                row = [dev.polarity * vgs, dev.polarity * vds, -dev.polarity * vsb]
                row += [_code(p, k, i, j, g) for k in range(count) for p in range(len(sweep.PARAMETERS))]
                lines.append(" ".join(repr(float(x)) for x in row))
    return "\n".join(lines) + "\n"


def test_sweep_numbers_land_at_their_place():
    dev = sweep.device(load_kit("sky130"), "hv_pmos")
    names = sweep.vectors(dev, sweep.parameters(load_kit("sky130")), 2)
    text = _sweep_text(dev, 2, (0.0, 0.3), (0.05, 1.0))
    raw = sweep.parse_sweeps(text, TABLE, names, dev, 2, vsb_v=(0.0, 0.3), vds_v=(0.05, 1.0))
    assert raw.shape == (len(sweep.PARAMETERS), 2, 2, 2, len(sweep.vgs_axis()))
    assert np.array_equal(raw, np.fromfunction(_code, raw.shape))


def _drop_header(lines):
    lines[362] = lines[363]


def _drop_row(lines):
    del lines[100]


def _garble_number(lines):
    fields = lines[5].split()
    fields[7] = "1.2.3"
    lines[5] = " ".join(fields)


def _wrong_vds(lines):
    fields = lines[10].split()
    fields[1] = "-0.06"
    lines[10] = " ".join(fields)


@pytest.mark.parametrize("mangle, message", [
    (_drop_header, "line 363 is not the sweep header"),
    (_drop_row, "723 lines, expected 2 sweeps of 361 points with a header each (724 lines)"),
    (_garble_number, "sweep 1 (lines 2 to 362) holds a line that is not 14 numbers"),
    (_wrong_vds, "sweep 1 does not hold the expected VDS (VSB 0.3 V, VDS 0.05 V)"),
], ids=["header", "row", "number", "vds"])
def test_damaged_sweep_fails_naming_the_file(mangle, message):
    dev = sweep.device(load_kit("sky130"), "hv_pmos")
    names = sweep.vectors(dev, sweep.parameters(load_kit("sky130")), 1)
    lines = _sweep_text(dev, 1, (0.3,), (0.05, 1.0)).splitlines()
    mangle(lines)
    with pytest.raises(PrasizeError, match=re.escape(f"{TABLE}: {message}")):
        sweep.parse_sweeps("\n".join(lines) + "\n", TABLE, names, dev, 1, vsb_v=(0.3,), vds_v=(0.05, 1.0))


# ---- the quantities ---------------------------------------------------------------------------

@pytest.mark.parametrize("cap_sign, raw", [
    # BSIM4 gives the intrinsic cgs and cgd negative, PSP positive.
    (-1, dict(id=-4e-6, vth=-0.8, vdsat=-0.2, cgs=-1e-15, cgd=-0.4e-15)),
    (1, dict(id=4e-6, vth=0.8, vdsat=0.2, cgs=1e-15, cgd=0.4e-15)),
])
def test_quantities_per_um_with_the_overlaps(cap_sign, raw):
    dev = sweep.Device(role="hv_nmos", model="nfet", polarity=1, finger_w_um=2.0, l_um=(0.5, 8.0),
                       inner="{instance}")
    given = dict(gm=1e-5, gds=2e-7, gmb=3e-6, cgg=3e-15, cgso=0.2e-15, cgdo=0.1e-15, **raw)
    array = np.array([given[name] for name in sweep.PARAMETERS]).reshape(len(sweep.PARAMETERS), 1, 1, 1, 1)
    got = {name: float(values.item()) for name, values in sweep.quantities(array, dev, cap_sign).items()}
    # Worked by hand for W = 2 um: cgg (3 + 0.2 + 0.1) / 2, cgs (1 + 0.2) / 2, cgd (0.4 + 0.1) / 2 fF.
    assert got == pytest.approx(dict(id=2e-6, gm=5e-6, gds=1e-7, gmb=1.5e-6, vth=0.8, vdsat=0.2,
                                     cgg=1.65e-15, cgs=0.6e-15, cgd=0.25e-15), rel=1e-12)


# ---- the build --------------------------------------------------------------------------------

def _stand_in_ngspice(tmp_path, monkeypatch, body: str) -> None:
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text("#!/bin/sh\n" + body)
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")


def _old_manifest(tmp_path) -> Path:
    out = tmp_path / "build" / "gmid" / "sky130"
    out.mkdir(parents=True)
    (out / sweep.MANIFEST).write_text('{"format": "prasize-gmid-1"}\n')
    return out


def test_failed_run_names_its_log_and_leaves_no_table(tmp_path, monkeypatch):
    _stand_in_ngspice(tmp_path, monkeypatch, "echo 'Error: cannot open library'\nexit 1\n")
    out = _old_manifest(tmp_path)
    with pytest.raises(PrasizeError, match=r"runs/hv_[np]mos-\w+/ngspice\.log: ngspice exited with status 1"):
        sweep.build_tables(load_kit("sky130"), tmp_path / "build", jobs=4)
    assert not (out / sweep.MANIFEST).exists()
    assert list(out.glob("*.npz")) == []


def test_run_without_output_names_its_log(tmp_path, monkeypatch):
    _stand_in_ngspice(tmp_path, monkeypatch, "echo 'sweeps written 100'\n")
    out = _old_manifest(tmp_path)
    with pytest.raises(PrasizeError, match=r"runs/hv_[np]mos-\w+/ngspice\.log: the run wrote no table\.txt"):
        sweep.build_tables(load_kit("sky130"), tmp_path / "build", jobs=4)
    assert not (out / sweep.MANIFEST).exists()
    assert list(out.glob("*.npz")) == []


def test_interrupted_write_leaves_no_partial_table(tmp_path, monkeypatch):
    def part(stream, **arrays):
        stream.write(b"PK\x03\x04 half a table")
        raise OSError("disk full")

    monkeypatch.setattr(sweep.np, "savez", part)
    target = tmp_path / "tt.npz"
    with pytest.raises(OSError, match="disk full"):
        sweep.write_npz(target, {"id": np.zeros(3)})
    assert list(tmp_path.iterdir()) == []

    # Write again over an older table
    target.write_bytes(b"older table")
    with pytest.raises(OSError, match="disk full"):
        sweep.write_npz(target, {"id": np.zeros(3)})
    assert target.read_bytes() == b"older table"
    assert list(tmp_path.iterdir()) == [target]
