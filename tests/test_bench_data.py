"""Bench data reader"""

import json

import numpy as np
import pytest

from prasize.bench import data
from prasize.errors import PrasizeError

HEADER = " time            v(vout)         v(gate)\n"


def write(tmp_path, text, name="run.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_scale_and_vectors(tmp_path):
    print("read a two-vector transient")
    path = write(tmp_path, HEADER + " 0 1.8 0.5\n 1e-6 1.7 0.6\n 2e-6 1.75 0.55\n")
    scale, vectors = data.read_real(path, ("v(vout)", "v(gate)"), scale="time")
    assert scale.tolist() == [0, 1e-6, 2e-6]
    assert vectors["v(vout)"].tolist() == [1.8, 1.7, 1.75]
    assert vectors["v(gate)"].tolist() == [0.5, 0.6, 0.55]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(vout)\n 0 1.8\n 1e-6 1.7\n", "header"),
    (" v-sweep v(vout) v(gate)\n 0 1.8 0.5\n 1 1.7 0.6\n", "header"),
    (HEADER + " 0 1.8 0.5\n 1e-6 1.7\n", "columns"),
    (HEADER + " 0 1.8 0.5\n 1e-6 1.7 x\n", "not numbers"),
    (HEADER + " 0 1.8 0.5\n 1e-6 nan 0.6\n", "nan"),
    (HEADER + " 0 1.8 0.5\n", "at least 2"),
])
def test_garbled_file_fails(tmp_path, text, message):
    print(f"garbled file: {message}")
    path = write(tmp_path, text)
    with pytest.raises(PrasizeError, match=message):
        data.read_real(path, ("v(vout)", "v(gate)"), scale="time")


def test_missing_file_fails(tmp_path):
    print("missing file")
    with pytest.raises(PrasizeError, match="not written"):
        data.read_real(tmp_path / "none.txt", ("v(vout)",))


def test_span_of_a_finished_run_passes():
    print("finished runs, rising and falling")
    data.check_span(np.array([0, 1e-6, 2e-4]), 0, 2e-4, "run.txt")
    data.check_span(np.array([3.6, 3.0, 1.6]), 3.6, 1.6, "run.txt", "sweep")


@pytest.mark.parametrize("scale", [[0, 1e-6, 1.99e-4], [1e-7, 1e-6, 2e-4], [0, 2e-6, 1e-6, 2e-4]])
def test_span_of_an_early_stop_fails(scale):
    print(f"short or unordered run {scale}")
    with pytest.raises(PrasizeError):
        data.check_span(np.array(scale, dtype=float), 0, 2e-4, "run.txt")


def test_span_just_inside_and_just_past_its_tolerance():
    print("stop time within 1e-6 of its end, then just past")
    data.check_span(np.array([0, 1.0, 2.0 - 1.5e-6]), 0, 2.0, "run.txt")
    with pytest.raises(PrasizeError, match="stopped early"):
        data.check_span(np.array([0, 1.0, 2.0 - 2.5e-6]), 0, 2.0, "run.txt")


def test_environment(monkeypatch):
    print("post-script environment")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert data.environment("SIGNOFF_CORNER") == "tt"
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(PrasizeError, match="SIGNOFF_CORNER"):
        data.environment("SIGNOFF_CORNER")


@pytest.mark.parametrize("content, message", [
    (None, "not found"),
    ("{", "no readable"),
    ('{"vout": 1.8}', "no readable"),
    ('{"vout_v": -1.8}', "vout_v is"),
    ('{"vout_v": "1.8"}', "vout_v is '1.8', not a number"),
    ('{"vout_v": true}', "vout_v is True, not a number"),
    ('{"vout_v": null}', "vout_v is None, not a number"),
])
def test_nominal_vout_bad_input(tmp_path, content, message):
    print(f"sizes file: {message}")
    path = tmp_path / "sizes.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(PrasizeError, match=message):
        data.nominal_vout(path)


def test_nominal_vout(tmp_path):
    print("sizes file with vout_v")
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps({"vout_v": 1.8}))
    assert data.nominal_vout(path) == 1.8


def test_print_post(tmp_path, capsys, monkeypatch):
    print("post lines for the folder in SIGNOFF_DIR")
    from types import SimpleNamespace

    seen = []

    def post(folder, sizes):
        seen.append((folder, sizes))
        return ["a_mv = 1.5", "b_us = 2"]

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    capsys.readouterr()
    data.print_post(post, SimpleNamespace(dir=None, sizes=None, kit="sky130"))
    assert capsys.readouterr().out == "a_mv = 1.5\nb_us = 2\n"
    assert seen == [(tmp_path, data.Path("netlist/sky130/sizes.json"))]

    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(PrasizeError, match="SIGNOFF_DIR"):
        data.print_post(post, SimpleNamespace(dir=None, sizes=None, kit="sky130"))


def test_table_keeps_nan_for_the_caller(tmp_path):
    print("table with a nan density, then a short line")
    path = write(tmp_path, " frequency onoise_spectrum\n 10 1e-16\n 20 nan\n")
    header, values = data.read_table(path, "frequencies", "noise run")
    assert header == ["frequency", "onoise_spectrum"]
    assert np.isnan(values[1, 1])
    with pytest.raises(PrasizeError, match="line 3 has 1 columns"):
        data.read_table(write(tmp_path, " frequency onoise_spectrum\n 10 1e-16\n 20\n", "short.txt"))
    with pytest.raises(PrasizeError, match="the noise run did not finish"):
        data.read_table(tmp_path / "none.txt", "frequencies", "noise run")


def test_sizes_voltage_reads_its_own_key(tmp_path):
    print("sizes file with vout_v and vref_v")
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps({"vout_v": 1.8, "vref_v": 0.6}))
    assert data.sizes_voltage(path, "vref_v") == 0.6
    path.write_text(json.dumps({"vout_v": 1.8}))
    with pytest.raises(PrasizeError, match="no readable vref_v"):
        data.sizes_voltage(path, "vref_v")
