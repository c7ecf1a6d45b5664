"""blquad flow steps, called by the Makefile:

  python -m blquad netlists [--check]      size by hand analysis, write the netlists (or check them)
  python -m blquad sim [--form short|full] [--run NAME] [--corners tt,ss_m40C,...]
  python -m blquad check [--run NAME]      print the spec table; exit 1 on any failing row
  python -m blquad fault NAME              plant a fault, simulate, exit 0 only if the spec catches it
  python -m blquad sizing-report           hand analysis against simulation, per corner
  python -m blquad datasheet [--run NAME]
"""
from __future__ import annotations

import argparse
import filecmp
import shutil
import sys
import tempfile
from pathlib import Path

from . import pdk, spec


def _corners(args) -> list[pdk.Corner]:
    if args.corners:
        return [pdk.corner(c) for c in args.corners.split(",")]
    return pdk.CI_CORNERS if args.form == "short" else pdk.FULL_CORNERS


def cmd_netlists(args) -> int:
    from .qst import netlist, sizing
    z, _ = sizing.design()
    if not args.check:
        for p in netlist.write(z):
            print(f"wrote {p}")
        return 0
    with tempfile.TemporaryDirectory() as tmp:
        fresh = netlist.write(z, Path(tmp))
        stale = [f.name for f in fresh if not filecmp.cmp(f, netlist.HERE / f.name, shallow=False)]
    if stale:
        print(f"committed netlists differ from a fresh regeneration: {', '.join(stale)} (run `make netlists`)")
        return 1
    print("committed netlists equal a fresh regeneration")
    return 0


def cmd_sim(args) -> int:
    from .qst import benches
    shutil.rmtree(spec.BUILD / "results" / args.run, ignore_errors=True)
    benches.run(_corners(args), args.run, short=args.form == "short")
    return 0


def cmd_check(args) -> int:
    verdicts = spec.check(args.run)
    print(spec.report(verdicts))
    bad = spec.failed(verdicts)
    print(f"\n{len(bad)} row(s) failing" if bad else "\nall measured rows pass")
    return 1 if bad else 0


def cmd_fault(args) -> int:
    """The planted fault must make the spec check fail on a row it measures."""
    from .qst import benches, netlist, sizing
    if args.name not in netlist.FAULTS:
        print(f"unknown fault {args.name!r}; known: {', '.join(netlist.FAULTS)}")
        return 2
    run = f"fault_{args.name}"
    folder = spec.BUILD / "faults" / args.name
    z = sizing.QstSizes() if args.quick else sizing.design()[0]
    spice, _ = netlist.write(z, folder, fault=args.name)
    shutil.rmtree(spec.BUILD / "results" / run, ignore_errors=True)
    benches.run(_corners(args), run, netlist=spice, short=True, mc_samples=0, benches_only=("dc",))
    verdicts = [v for v in spec.check(run) if v.ok is not None]
    print(f"planted fault {args.name}: {netlist.FAULTS[args.name]}")
    print(spec.report(verdicts))
    caught = [v.row.id for v in verdicts if v.ok is False]
    if caught:
        print(f"\ncaught by: {', '.join(caught)}")
        return 0
    print("\nNOT CAUGHT: every measured row passes with the fault planted")
    return 1


def cmd_sizing_report(args) -> int:
    from .qst import report
    print(report.sizing_report(args.run))
    return 0


def cmd_datasheet(args) -> int:
    from . import datasheet
    print(f"wrote {datasheet.write(args.run)}")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blquad", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("netlists"); p.add_argument("--check", action="store_true"); p.set_defaults(fn=cmd_netlists)
    for name, fn in (("sim", cmd_sim), ("check", cmd_check), ("sizing-report", cmd_sizing_report),
                     ("datasheet", cmd_datasheet)):
        p = sub.add_parser(name)
        p.add_argument("--run", default="schematic")
        p.add_argument("--form", choices=("short", "full"), default="short")
        p.add_argument("--corners", default="")
        p.set_defaults(fn=fn)
    p = sub.add_parser("fault"); p.add_argument("name"); p.add_argument("--corners", default="tt")
    p.add_argument("--form", default="short"); p.add_argument("--quick", action="store_true")
    p.set_defaults(fn=cmd_fault)
    args = ap.parse_args(argv)
    try:
        return args.fn(args)
    except pdk.PdkError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
