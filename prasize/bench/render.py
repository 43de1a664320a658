"""Bench decks from templates"""

from __future__ import annotations

from pathlib import Path

from prasize.bench import loop, replica
from prasize.views.render import render, write_whole

TEMPLATE_DIR = Path(__file__).resolve().parent / "templates"
BENCHES = ["loop", "replica_loop"]
# Files each deck writes in its run folder
FILES = {
    "loop": {"operating_point": loop.OPERATING_POINT, "voltage_run": loop.VOLTAGE_RUN,
             "current_run": loop.CURRENT_RUN, "zero_run": loop.ZERO_RUN},
    "replica_loop": {"operating_point": replica.OPERATING_POINT, "voltage_run": replica.VOLTAGE_RUN,
                     "current_run": replica.CURRENT_RUN},
}

# AC sweep of the loop decks
POINTS_PER_DECADE = 20
START_HZ = 1
STOP_HZ = 1e9


def bench_context(kit: dict, sizes: dict, name: str) -> dict:
    return {
        "kit": kit["name"],
        "vref_v": f"{sizes['vref_v']:g}",
        "ibias_a": f"{sizes['ibias_ua']:g}u",
        "points_per_decade": POINTS_PER_DECADE,
        "start_hz": f"{START_HZ:g}",
        "stop_hz": f"{STOP_HZ:g}",
        "files": FILES[name],
    }


def render_benches(kit: dict, sizes: dict) -> dict[str, str]:
    return {name: render(f"{name}.sp.j2", bench_context(kit, sizes, name), TEMPLATE_DIR) for name in BENCHES}


def write_benches(kit: dict, out_root: Path, sizes_file: Path | None = None) -> list[Path]:
    """Write every bench deck of this kit under OUT/benches/KIT/; render all first, then write."""
    from prasize.design.size import load_sizes
    from prasize.views.render import sizes_path

    sizes = load_sizes(sizes_file or sizes_path(out_root, kit))
    rendered = {out_root / "benches" / kit["name"] / f"{name}.sp": text
                for name, text in render_benches(kit, sizes).items()}
    for path, text in rendered.items():
        write_whole(path, text)
    return list(rendered)
