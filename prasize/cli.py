"""prasize command line"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from prasize.errors import PrasizeError


def _views(args: argparse.Namespace) -> None:
    from prasize.kits import load_kit
    from prasize.views.render import write_views

    kit = load_kit(args.kit)
    sizes = Path(args.sizes) if args.sizes else None
    for path in write_views(kit, Path(args.out), sizes):
        print(f"prasize views: wrote {path}")


def _benches(args: argparse.Namespace) -> None:
    from prasize.bench.render import write_benches
    from prasize.kits import load_kit

    sizes = Path(args.sizes) if args.sizes else None
    for path in write_benches(load_kit(args.kit), Path(args.out), sizes):
        print(f"prasize benches: wrote {path}")


def _post(args: argparse.Namespace) -> None:
    from prasize.bench.render import bench_module

    bench_module(args.bench).main_cli(args)


def _post_benches() -> list[str]:
    from prasize.bench.render import bench_module, bench_names

    return [name for name in bench_names() if hasattr(bench_module(name), "main_cli")]


def _confirm(args: argparse.Namespace) -> None:
    from prasize.bench.confirm import main_cli

    main_cli(args)


def _op_report(args: argparse.Namespace) -> None:
    from prasize.design.op_report import main_cli

    main_cli(args)


def _compare(args: argparse.Namespace) -> None:
    from prasize.bench.compare import main_cli

    main_cli(args)


def _layout(args: argparse.Namespace) -> None:
    from prasize.layout.build import main_cli

    main_cli(args)


def _pass_check(args: argparse.Namespace) -> None:
    from prasize.design.pass_check import main_cli

    main_cli(args)


def _size(args: argparse.Namespace) -> None:
    from prasize.design.command import main_cli

    main_cli(args)


def _tables(args: argparse.Namespace) -> None:
    from prasize.gmid.sweep import build_tables
    from prasize.kits import load_kit
    from prasize.spice import default_jobs

    build_tables(load_kit(args.kit), Path(args.build), args.jobs or default_jobs())


def _table_check(args: argparse.Namespace) -> None:
    from prasize.gmid.check import main_cli

    main_cli(args)


def _plot_tables(args: argparse.Namespace) -> None:
    from prasize.gmid.plot import main_cli

    main_cli(args)


def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="prasize", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("views", help="write netlists and schematics from netlist/KIT/sizes.json")
    p.add_argument("--kit", required=True)
    p.add_argument("--sizes", default=None, help="sizes.json to read (default: OUT/netlist/KIT/sizes.json)")
    p.add_argument("--out", default=".", help="project root to write netlist/KIT/ and xschem/KIT/ under")
    p.set_defaults(func=_views)

    p = sub.add_parser("benches", help="write the bench decks from netlist/KIT/sizes.json into benches/KIT/")
    p.add_argument("--kit", required=True)
    p.add_argument("--sizes", default=None, help="sizes.json to read (default: OUT/netlist/KIT/sizes.json)")
    p.add_argument("--out", default=".", help="project root to write benches/KIT/ under")
    p.set_defaults(func=_benches)

    p = sub.add_parser("post", help="a bench's figures from its run folder, as signoff's post script")
    p.add_argument("bench", choices=_post_benches())
    p.add_argument("--kit", required=True)
    p.add_argument("--dir", default=None, help="run folder (default: $SIGNOFF_DIR)")
    p.add_argument("--sizes", default=None, help="sizes.json to read (default: netlist/KIT/sizes.json)")
    p.add_argument("--predictions", default=None, help="predictions to read (default: netlist/KIT/predictions.csv)")
    p.set_defaults(func=_post)

    p = sub.add_parser("confirm", help="loop, replica-loop and psrr decks on the schematic netlists, every corner, "
                                       "against the sizer's predictions; writes BUILD/KIT/confirm_KIT.md")
    p.add_argument("--kit", required=True)
    p.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores given)")
    p.add_argument("--build", default="build", help="build folder; runs go to BUILD/confirm/KIT/")
    p.add_argument("--doc", default=None, help="folder for confirm_KIT.md and confirm/*.png (default: BUILD/KIT/; "
                                               "`make doc-pages` gives doc)")
    p.set_defaults(func=_confirm)

    p = sub.add_parser("op-report", help="operating point of every device on the schematic netlists at tt and "
                                         "sf_hot; writes doc/operating_points_KIT.rst")
    p.add_argument("--kit", required=True)
    p.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores given)")
    p.add_argument("--build", default="build", help="build folder; runs go to BUILD/op_report/KIT/")
    p.add_argument("--doc", default="doc", help="folder for operating_points_KIT.rst")
    p.set_defaults(func=_op_report)

    p = sub.add_parser("compare", help="loop decks on ldo and ldo_fixed_rc, every corner, VIN and load; "
                                       "writes BUILD/KIT/compare_KIT.md and BUILD/KIT/compare/pm_KIT.png")
    p.add_argument("--kit", required=True)
    p.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores given)")
    p.add_argument("--build", default="build", help="build folder; runs go to BUILD/compare/KIT/")
    p.add_argument("--doc", default=None, help="folder for compare_KIT.md and compare/pm_KIT.png (default: "
                                               "BUILD/KIT/; `make doc-pages` gives doc)")
    p.set_defaults(func=_compare)

    p = sub.add_parser("layout", help="draw the laid-out cells from sizes.json into build/gds/KIT/")
    p.add_argument("--kit", required=True)
    p.add_argument("--cell", action="append", help="draw only this cell (repeat for more; default: every cell)")
    p.add_argument("--sizes", default=None, help="sizes.json to read (default: netlist/KIT/sizes.json)")
    p.add_argument("--build", default="build", help="build folder")
    p.set_defaults(func=_layout)

    p = sub.add_parser("pass-check", help="ngspice check of the sizer's dropout prediction, every corner")
    p.add_argument("--kit", required=True)
    p.add_argument("--design", default="designs/ldo.toml")
    p.add_argument("--sizes", default=None, help="sizes.json to read (default: netlist/KIT/sizes.json)")
    p.add_argument("--build", default="build", help="build folder")
    p.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: nproc)")
    p.set_defaults(func=_pass_check)

    p = sub.add_parser("size", help="size the LDO from the description and the gm/ID tables")
    p.add_argument("--kit", required=True)
    p.add_argument("--design", default="designs/ldo.toml")
    p.add_argument("--build", default="build", help="build folder")
    p.add_argument("--out", default=".", help="project root to write netlist/KIT/sizes.json and predictions.csv under")
    p.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: nproc)")
    p.set_defaults(func=_size)

    p = sub.add_parser("tables", help="gm/ID tables from ngspice sweeps into build/gmid/KIT/")
    p.add_argument("--kit", required=True)
    p.add_argument("--build", default="build", help="build folder")
    p.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: nproc)")
    p.set_defaults(func=_tables)

    p = sub.add_parser("table-check", help="hold the gm/ID tables to direct ngspice operating points")
    p.add_argument("--kit", required=True)
    p.add_argument("--build", default="build", help="build folder")
    p.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: nproc)")
    p.set_defaults(func=_table_check)

    p = sub.add_parser("plot-tables", help="gm/ID plots of each device as PNG")
    p.add_argument("--kit", required=True)
    p.add_argument("--build", default="build", help="build folder")
    p.add_argument("--out", default="doc/gmid", help="folder for the PNG files")
    p.set_defaults(func=_plot_tables)
    return parser


def main(argv: list[str] | None = None) -> int:
    args = build_parser().parse_args(argv)
    try:
        args.func(args)
    except PrasizeError as exc:
        print(f"prasize {args.command}: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
