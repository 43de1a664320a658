"""Bench decks from templates"""

from __future__ import annotations

import importlib
from pathlib import Path

from prasize.sizes import load_sizes, sizes_path
from prasize.templates import render, write_whole

TEMPLATE_DIR = Path(__file__).resolve().parent / "templates"
# Every template is a bench; its figures come from the module of the same name, unless named here
MODULES = {"replica_loop": "replica"}

# AC sweep of the loop decks
POINTS_PER_DECADE = 20
START_HZ = 1
STOP_HZ = 1e9


def bench_names() -> list[str]:
    return sorted(path.name.removesuffix(".sp.j2") for path in TEMPLATE_DIR.glob("*.sp.j2"))


def bench_module(name: str):
    """The module that holds a bench's files, template values and post script."""
    return importlib.import_module(f"prasize.bench.{MODULES.get(name, name)}")


def bench_context(kit: dict, sizes: dict, name: str) -> dict:
    module = bench_module(name)
    context = {
        "kit": kit["name"],
        "vout_v": f"{sizes['vout_v']:g}",
        "vref_v": f"{sizes['vref_v']:g}",
        "ibias_a": f"{sizes['ibias_ua']:g}u",
        "points_per_decade": POINTS_PER_DECADE,
        "start_hz": f"{START_HZ:g}",
        "stop_hz": f"{STOP_HZ:g}",
        "files": module.FILES,
    }
    context.update(getattr(module, "template_values", lambda sizes: {})(sizes))
    return context


def render_benches(kit: dict, sizes: dict) -> dict[str, str]:
    return {name: render(f"{name}.sp.j2", bench_context(kit, sizes, name), TEMPLATE_DIR) for name in bench_names()}


def write_benches(kit: dict, out_root: Path, sizes_file: Path | None = None) -> list[Path]:
    """Write every bench deck of this kit under OUT/benches/KIT/; render all first, then write."""
    sizes = load_sizes(sizes_file or sizes_path(out_root, kit))
    rendered = {out_root / "benches" / kit["name"] / f"{name}.sp": text
                for name, text in render_benches(kit, sizes).items()}
    for path, text in rendered.items():
        write_whole(path, text)
    return list(rendered)
