"""Cut tables and direct ngspice runs for model tests"""

import re
from pathlib import Path

import numpy as np

from prasize import limits as lim
from prasize import spice

QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd")


def cut_table(source: Path, target: Path, lengths: list[float], kept_quantities: tuple[str, ...], note: str,
              vsb_rows: int | None = None) -> None:
    """Cut a corner table to some lengths, and the first VSB rows if given, keeping only some quantities.

    The other quantities hold zeros, which compress to nothing; a reader of one of them gets no answer.
    """
    with np.load(source, allow_pickle=False) as archive:
        arrays = {name: archive[name] for name in archive.files}

    # Keep the scalars and each role's lengths
    kept = {name: value for name, value in arrays.items() if "." not in name}
    kept["generated"] = np.array(note)
    for role in (str(r) for r in arrays["roles"]):
        index = [int(np.flatnonzero(np.isclose(arrays[f"{role}.l_um"], l_um))[0]) for l_um in lengths]
        for name in ("model", "finger_w_um", "vsb_v", "vds_v", "vgs_v"):
            kept[f"{role}.{name}"] = arrays[f"{role}.{name}"]
        kept[f"{role}.l_um"] = arrays[f"{role}.l_um"][index]
        if vsb_rows is not None:
            kept[f"{role}.vsb_v"] = arrays[f"{role}.vsb_v"][:vsb_rows]
        for name in QUANTITIES:
            values = arrays[f"{role}.{name}"][index]
            if vsb_rows is not None:
                values = values[:, :vsb_rows]
            kept[f"{role}.{name}"] = values if name in kept_quantities else np.zeros_like(values)
    target.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(target, **kept)
    print(f"wrote {target} ({target.stat().st_size} bytes)")


def run_op(kit: dict, deck: str, folder: Path, name: str) -> dict[str, float]:
    """Run a deck that prints 'name = value' lines between 'results begin' and 'results end'."""
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spice.spiceinit_text(kit) + "set num_threads=1\n")
    log = spice.run_ngspice(spice.find_ngspice(), spice.Run(name=name, folder=folder, deck=f"{name}.sp"))
    text = log.read_text(errors="replace")
    block = text[text.index("results begin"):text.index("results end")]
    return {key: float(raw) for key, raw in re.findall(r"^(\S+) = (\S+)$", block, re.M)}


def netlist_lines(cell: str, pattern: str) -> list[str]:
    """Lines of a committed sky130 netlist that match pattern at their start."""
    text = Path(f"netlist/sky130/{cell}.spice").read_text()
    return [line for line in text.splitlines() if re.match(pattern, line)]


def tt_corner(limits: Path):
    """The tt corner of a limits file."""
    return next(c for c in lim.corners(lim.read_limits(limits), limits) if c.name == "tt")
