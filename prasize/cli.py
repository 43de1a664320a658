"""prasize's command line: one subcommand per stage of the data path."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from prasize.errors import PrasizeError


def _views(args: argparse.Namespace) -> None:
    from prasize.design.description import load_description
    from prasize.kits import load_kit
    from prasize.views.render import write_views

    kit = load_kit(args.kit)
    desc = load_description(args.design)
    for path in write_views(desc, kit, Path(args.out)):
        print(f"prasize views: wrote {path}")


def _layout(args: argparse.Namespace) -> None:
    from prasize.layout.ldo_pass import main_cli

    main_cli(args)


def _pass_check(args: argparse.Namespace) -> None:
    from prasize.design.pass_check import main_cli

    main_cli(args)


def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="prasize", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("views", help="write netlists from the design description")
    p.add_argument("--kit", required=True)
    p.add_argument("--design", default="designs/ldo.toml")
    p.add_argument("--out", default=".", help="project root to write netlist/KIT/ under")
    p.set_defaults(func=_views)

    p = sub.add_parser("layout", help="place, ring, wire and label the pass device into build/gds/KIT/")
    p.add_argument("--kit", required=True)
    p.add_argument("--design", default="designs/ldo.toml")
    p.add_argument("--build", default="build", help="build folder")
    p.set_defaults(func=_layout)

    p = sub.add_parser("pass-check", help="ngspice check of the pass device at the dropout point, every corner")
    p.add_argument("--kit", required=True)
    p.add_argument("--design", default="designs/ldo.toml")
    p.add_argument("--build", default="build", help="build folder")
    p.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: nproc)")
    p.set_defaults(func=_pass_check)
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
