"""blquad flow steps, called by the Makefile:

  python -m blquad netlists [--check]      size by hand analysis, write the netlists (or check them)
  python -m blquad sim [--form short|full] [--run NAME] [--corners tt,ss_m40C,...] [--blocks qst,ldo,blquad]
  python -m blquad check [--run NAME]      print the spec table; exit 1 on a failing row that is not
                                           on the list of unmet figures (blquad/unmet.yaml) for the run
  python -m blquad unmet [--check RUNS | --record RUN | --release-ready]   the list (blquad/unmet.py)
  python -m blquad fault NAME              plant a fault (feedback_2, pass_div10), simulate, exit 0
                                           only if the spec catches it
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

from . import pdk, spec, unmet

ROOT = Path(__file__).resolve().parent


def _corners(args) -> list[pdk.Corner]:
    if args.corners:
        return [pdk.corner(c) for c in args.corners.split(",")]
    return pdk.CI_CORNERS if args.form == "short" else pdk.FULL_CORNERS


def _write_views(folder: Path | None = None) -> list[Path]:
    """Every committed netlist view (qst, the LDO cells, the block), each by its generator;
    `folder` None writes them where they are committed (one folder per block)."""
    from .ldo import netlist as ldo_netlist
    from .qst import netlist as qst_netlist, sizing
    from .top import netlist as top_netlist
    z, _ = sizing.design()
    def at(home: Path) -> Path:
        d = home if folder is None else folder / home.name
        d.mkdir(parents=True, exist_ok=True)
        return d
    out = list(qst_netlist.write(z, at(qst_netlist.HERE)))
    out += ldo_netlist.write(at(ldo_netlist.HERE))
    out += top_netlist.write(top_netlist.BlockSizes(qst=z), at(top_netlist.HERE))
    return out


def cmd_netlists(args) -> int:
    if not args.check:
        for p in _write_views():
            print(f"wrote {p}")
        return 0
    with tempfile.TemporaryDirectory() as tmp:
        stale = []
        for fresh in _write_views(Path(tmp)):
            committed = ROOT / fresh.relative_to(tmp)
            if not filecmp.cmp(fresh, committed, shallow=False):
                stale.append(str(committed.relative_to(ROOT)))
    if stale:
        print(f"committed netlists differ from a fresh regeneration: {', '.join(stale)} (run `make netlists`)")
        return 1
    print("committed netlists equal a fresh regeneration")
    return 0


BLOCKS = ("qst", "ldo", "blquad")


def cmd_sim(args) -> int:
    """Every block's benches at the chosen corners, one block after the other (each runs its
    own corners and Monte Carlo in parallel)."""
    from .ldo import benches as ldo_benches
    from .qst import benches as qst_benches
    from .top import benches as top_benches
    blocks = args.blocks.split(",") if args.blocks else BLOCKS
    unknown = set(blocks) - set(BLOCKS)
    if unknown:
        raise pdk.PdkError(f"unknown block(s) {', '.join(sorted(unknown))}: choose from {', '.join(BLOCKS)}")
    short = args.form == "short"
    corners = _corners(args)
    if not args.blocks:
        shutil.rmtree(spec.BUILD / "results" / args.run, ignore_errors=True)
    if "qst" in blocks:
        qst_benches.run(corners, args.run, short=short)
    if "ldo" in blocks:
        ldo_benches.run(corners, run=args.run, short=short)
    if "blquad" in blocks:
        top_benches.run(corners, run=args.run, short=short)
    return 0


def cmd_check(args) -> int:
    verdicts = spec.check(args.run)
    print(spec.report(verdicts))
    bad = spec.failed(verdicts)
    known = unmet.listed(unmet.load(), args.run)
    new = [v.row.id for v in bad if v.row.id not in known]
    print(f"\n{len(bad)} row(s) failing, {len(bad) - len(new)} of them on the list of unmet figures"
          if bad else "\nall measured rows pass")
    if new:
        print(f"failing and not on the list of unmet figures for run {args.run}: {', '.join(new)}")
    return 1 if new else 0


def cmd_unmet(args) -> int:
    data = unmet.load()
    if args.record:
        failing = (unmet.release_failures().get(args.record) if args.record.startswith("release")
                   else unmet.failures_of(spec.check(args.record)))
        print(f"recorded run {args.record} in {unmet.save(unmet.record(data, args.record, failing or {}))}")
        return 0
    if args.release_ready:
        blockers = unmet.release_blockers(data)
        print("\n".join(["no release while the list holds:"] + blockers) if blockers else "the list allows a release")
        return 1 if blockers else 0
    if args.check is not None:
        runs = {r: spec.check(r) for r in args.check.split(",") if r and (spec.BUILD / "results" / r).is_dir()}
        problems = unmet.gate_problems(data, runs, unmet.release_failures())
        checked = ", ".join(runs) or "no run with results"
        print("\n".join([f"unmet list gates: {len(problems)} breach(es) (runs {checked}, release report)"] + problems)
              if problems else f"unmet list gates hold (runs {checked}, release report)")
        return 1 if problems else 0
    print(unmet.render(data))
    return 0


def caught_by(verdicts: list[spec.Verdict]) -> list[str]:
    """Rows a planted fault fails that the design meets: a row already on the list of unmet
    figures for the schematic run fails without the fault and proves nothing."""
    known = unmet.listed(unmet.load(), "schematic")
    return [v.row.id for v in verdicts if v.ok is False and v.row.id not in known]


def cmd_fault(args) -> int:
    """The planted fault must make the spec check fail on a row it measures."""
    from .qst import benches, netlist, sizing
    from .top import benches as top_benches
    if args.name == top_benches.FAULT.tag.removeprefix("fault_"):
        verdicts = top_benches.fault(_corners(args))
        print(f"planted fault {args.name}: {top_benches.fault_text()}")
        print(spec.report(verdicts))
        caught = caught_by(verdicts)
        if caught:
            print(f"\ncaught by: {', '.join(caught)}")
            return 0
        print("\nNOT CAUGHT: every measured row passes with the fault planted")
        return 1
    if args.name not in netlist.FAULTS:
        known = list(netlist.FAULTS) + [top_benches.FAULT.tag.removeprefix("fault_")]
        print(f"unknown fault {args.name!r}; known: {', '.join(known)}")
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
    caught = caught_by(verdicts)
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
        if name == "sim":
            p.add_argument("--blocks", default="", help=f"comma-separated subset of {', '.join(BLOCKS)} (default: all)")
        p.set_defaults(fn=fn)
    p = sub.add_parser("unmet"); p.add_argument("--check", default=None, metavar="RUNS")
    p.add_argument("--record", default="", metavar="RUN"); p.add_argument("--release-ready", action="store_true")
    p.set_defaults(fn=cmd_unmet)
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
