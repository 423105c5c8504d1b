"""Command line: blockade build | signoff | check | freeze-spec."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from blockade.params import ParamError, from_dict, load_toml
from blockade.pdk import PdkError, pdk_root
from blockade.tile.params import TileParams

EXIT_FAIL, EXIT_BAD_INPUT, EXIT_TOOL = 1, 2, 3


def load_params(path: str) -> TileParams:
    return from_dict(TileParams, load_toml(path))


def main(argv: list[str] | None = None) -> int:
    from blockade import blocks, flow
    from blockade.runners import ToolError

    ap = argparse.ArgumentParser(prog="blockade", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="write SPICE, GDS and LEF of the tile or of one block")
    s = sub.add_parser("signoff", help="DRC, LVS, extraction and benches; report.json and datasheet.md")
    for p in (b, s):
        p.add_argument("params", help="parameter file (TOML), e.g. params/default.toml")
        p.add_argument("-o", "--out", required=True, help="output folder (replaced only when complete)")
        p.add_argument("--block", choices=blocks.BLOCK_NAMES, help="one block instead of the whole tile")
    s.add_argument("--quick", action="store_true", help="short bench forms (CI)")
    s.add_argument("--corners", nargs="+", choices=list(flow.FULL_CORNERS), help="process corners to run")
    c = sub.add_parser("check", help="re-judge a report.json against the specification table")
    c.add_argument("report")
    sub.add_parser("freeze-spec", help="record the limits in force as spec/frozen.toml (milestone 1 only)")
    args = ap.parse_args(argv)

    try:
        if args.cmd == "check":
            from blockade import checker
            return checker.main([args.report])
        if args.cmd == "freeze-spec":
            from blockade.spec import FROZEN_FILE, load_spec, write_frozen
            if FROZEN_FILE.exists():
                print(f"{FROZEN_FILE} exists: the table is frozen; revise a row in spec/spec.toml instead",
                      file=sys.stderr)
                return EXIT_BAD_INPUT
            write_frozen(load_spec())
            return 0
        tp = load_params(args.params)  # validated before anything is written
        pdk_root()
        if args.cmd == "build":
            for path in flow.build(tp, Path(args.out), args.block):
                print(path)
            return 0
        return EXIT_FAIL if flow.signoff(tp, Path(args.out), args.block, args.quick, args.corners) else 0
    except ParamError as exc:
        print(f"blockade: parameter error: {exc}", file=sys.stderr)
        return EXIT_BAD_INPUT
    except PdkError as exc:
        print(f"blockade: process kit: {exc}", file=sys.stderr)
        return EXIT_BAD_INPUT
    except ToolError as exc:
        print(f"blockade: {exc}", file=sys.stderr)
        return EXIT_TOOL


if __name__ == "__main__":
    sys.exit(main())
