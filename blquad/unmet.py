"""The one list of what is not met (blquad/unmet.yaml): every row of the spec table that fails
in a run, with where it fails, the worst figure measured there, the attempts made and the
analysis so far, and every part of the brief not built yet.

  python -m blquad unmet                    print the list (CI prints it last)
  python -m blquad unmet --check RUN,...    the list's gates against the stored results of those
                                            runs and the committed release report; exit 1 on any
  python -m blquad unmet --record RUN       write RUN's failing rows (where, worst figure) into the
                                            list; attempts and analysis stay the engineer's
  python -m blquad unmet --release-ready    exit 1 unless every entry may stand in a release

The gates (CI): (a) a row fails in a run and is not on the list for that run; (b) a row is on the
list for a run and now passes there (a stale entry); (c) an entry holds no measured figure;
(d) the committed release report has a failing row that the list does not hold for its run.
A release is cut only when every row on the list has its analysis and three recorded attempts
(out of reach, printed with its figure) and every part of the brief is built."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import spec

UNMET = Path(__file__).resolve().parent / "unmet.yaml"
RELEASE_REPORT = Path(__file__).resolve().parents[1] / "datasheet" / "release.txt"
RELEASE_ATTEMPTS = 3
HEADER = """\
# The one list of what is not met (read by blquad/unmet.py; CI prints it last).
# rows: a row of blquad/spec.yaml (its limit is there, never here) that fails in a run.
#   where.<run>: written by `python -m blquad unmet --record <run>` from the run's check (the release
#     runs from datasheet/release.txt): worst = the figure farthest past the limit (where every failure
#     is an unmeasured corner: the measured extreme nearest a limit), the failing corners as the checker
#     names them, the corners where the bench gave no figure.  Re-run: `make` (runs schematic and
#     extracted) or `make release` (release, release_extracted), then `python -m blquad check --run <run>`.
#   attempts: what was tried, what it measured, where it is recorded; analysis: what is known so far.
# items: parts of the brief not built yet.
"""


# --------------------------------------------------------------------------- what a run says
@dataclass
class Failure:
    """A failing row of one run: the corners it fails at (as the checker names them), those
    where its bench produced no figure, and its worst figure on the failing side."""
    corners: list
    unmeasured: list
    worst: float | None


def worst_figure(row: spec.Row, lo_seen: float, hi_seen: float) -> float | None:
    """The run's figure farthest past a limit; where every failure is an unmeasured corner, the
    measured extreme nearest a limit (what the corners that finished reached)."""
    lo, hi = row.limits
    if hi is not None and not math.isnan(hi_seen) and hi_seen > hi:
        return hi_seen
    if lo is not None and not math.isnan(lo_seen) and lo_seen < lo:
        return lo_seen
    seen = [(abs(v - lim), v) for v, lim in ((hi_seen, hi), (lo_seen, lo)) if lim is not None and not math.isnan(v)]
    return min(seen)[1] if seen else None


def _failure(row: spec.Row, why: str, lo_seen: float, hi_seen: float) -> Failure:
    parts = [p.strip() for p in why.split(";") if p.strip()]
    corners = [p.split("=")[0] for p in parts]
    unmeasured = [p.split("=")[0] for p in parts if p.endswith("=-") or "unmeasurable" in p]
    return Failure(corners, unmeasured, worst_figure(row, lo_seen, hi_seen))


def failures_of(verdicts: list[spec.Verdict]) -> dict[str, Failure]:
    """Row id -> Failure of every failing row of a checked run."""
    out = {}
    for v in spec.failed(verdicts):
        lo_seen, _, hi_seen = v.stats()
        out[v.row.id] = _failure(v.row, v.why or "not measured", lo_seen, hi_seen)
    return out


_REPORT_ROW = re.compile(r"^(?P<id>\w+)\s+\S+\s+(?:\S+ \.\. \S+|[<>]= \S+)\s+(?P<min>\S+)\s+(?P<typ>\S+)\s+"
                         r"(?P<max>\S+)\s+\S+\s+\S+\s+(?P<result>pass|FAIL|not run|later milestone)(?:\s+(?P<why>.*))?$")


def parse_report(text: str) -> dict[str, dict[str, Failure]]:
    """Run name -> its failing rows, from a report of `python -m blquad check` runs (the release
    report: each run's table under a line naming '(run NAME)')."""
    rows = {r.id: r for r in spec.load_table()}
    number = lambda w: math.nan if w == "-" else float(w)
    out: dict[str, dict[str, Failure]] = {}
    run = None
    for line in text.splitlines():
        m = re.search(r"\(run (\S+)\)", line)
        if m:
            run = m.group(1)
            out[run] = {}
            continue
        m = _REPORT_ROW.match(line)
        if run and m and m.group("result") == "FAIL" and m.group("id") in rows:
            out[run][m.group("id")] = _failure(rows[m.group("id")], m.group("why") or "",
                                               number(m.group("min")), number(m.group("max")))
    return out


def release_failures(path: Path = RELEASE_REPORT) -> dict[str, dict[str, Failure]]:
    return parse_report(path.read_text()) if path.exists() else {}


# --------------------------------------------------------------------------- the list
def load(path: Path = UNMET) -> dict:
    data = yaml.safe_load(path.read_text()) or {}
    data.setdefault("rows", [])
    data.setdefault("items", [])
    return data


class _PlainDumper(yaml.SafeDumper):
    """Every entry written out in full: an alias shared by two entries would change both at one edit."""
    def ignore_aliases(self, data):
        return True


def save(data: dict, path: Path = UNMET) -> Path:
    path.write_text(HEADER + yaml.dump(data, Dumper=_PlainDumper, sort_keys=False, width=110, allow_unicode=True))
    return path


def listed(data: dict, run: str) -> set[str]:
    """Row ids the list holds for a run."""
    return {e["id"] for e in data["rows"] if run in (e.get("where") or {})}


def gate_problems(data: dict, runs: dict[str, list[spec.Verdict]], release: dict[str, dict[str, Failure]]) -> list[str]:
    """Every breach of the gates (a)-(d), as sentences; `runs` maps run names to their verdicts."""
    problems = []
    table = {r.id for r in spec.load_table()}
    seen: dict[str, dict[str, Failure]] = {run: failures_of(v) for run, v in runs.items()}
    seen.update({run: f for run, f in release.items() if run not in seen})
    for entry in data["rows"]:
        if entry["id"] not in table:
            problems.append(f"{entry['id']}: on the list but not a row of blquad/spec.yaml")
        where = entry.get("where") or {}
        if not any((w or {}).get("worst") is not None for w in where.values()):
            problems.append(f"(c) {entry['id']}: no measured figure on the list")
        for run in where:
            if run in seen and entry["id"] not in seen[run]:
                problems.append(f"(b) {entry['id']}: listed for run {run}, where it now passes (stale entry)")
    for run, failing in seen.items():
        kind = "(d)" if run in release and run not in runs else "(a)"
        for rid in sorted(set(failing) - listed(data, run)):
            corners = failing[rid].corners
            at = f"{len(corners)} corner(s): {', '.join(corners[:3])}{', ...' if len(corners) > 3 else ''}"
            problems.append(f"{kind} {rid}: fails in run {run} at {at} and is not on the list")
    for item in data["items"]:
        if not item.get("missing"):
            problems.append(f"{item['id']}: an unbuilt item that names nothing missing")
    return problems


def release_blockers(data: dict) -> list[str]:
    """Why a release may not be cut now (empty: it may)."""
    out = [f"{e['id']}: {len(e.get('attempts') or [])} recorded attempts (a release needs {RELEASE_ATTEMPTS} "
           "and the analysis that shows the row out of reach)"
           for e in data["rows"] if len(e.get("attempts") or []) < RELEASE_ATTEMPTS or not e.get("analysis")]
    out += [f"{i['id']}: not built ({', '.join(i['missing'])})" for i in data["items"]]
    return out


def record(data: dict, run: str, failing: dict[str, Failure]) -> dict:
    """The list with `run`'s failures written in: where each row fails and its worst figure;
    a row that passes now leaves that run; a new row comes with no attempt and no analysis."""
    by_id = {e["id"]: e for e in data["rows"]}
    for e in data["rows"]:
        (e.get("where") or {}).pop(run, None)
    for rid, f in failing.items():
        e = by_id.setdefault(rid, {"id": rid, "where": {}, "attempts": [], "analysis": ""})
        e.setdefault("where", {})[run] = {"worst": None if f.worst is None else float(f"{f.worst:.6g}"),
                                          "corners": f.corners, **({"unmeasured": f.unmeasured} if f.unmeasured else {})}
    order = [r.id for r in spec.load_table()]
    rows = [e for e in by_id.values() if e.get("where")]
    return {**data, "rows": sorted(rows, key=lambda e: order.index(e["id"]) if e["id"] in order else len(order))}


# --------------------------------------------------------------------------- printing
def render(data: dict) -> str:
    rows = {r.id: r for r in spec.load_table()}
    lines = [f"unmet figures (blquad/unmet.yaml): {len(data['rows'])} row(s), {len(data['items'])} part(s) "
             "of the brief not built"]
    for e in data["rows"]:
        r = rows.get(e["id"])
        limit = f"{r.limit_text()} {r.unit}".strip() if r else "?"
        lines.append(f"- {e['id']}  limit {limit}  brief {spec.fmt(r.reference) if r else '-'}  "
                     f"attempts {len(e.get('attempts') or [])}")
        for run, w in (e.get("where") or {}).items():
            gone = f"; unmeasured at {len(w['unmeasured'])}" if w.get("unmeasured") else ""
            lines.append(f"    {run:18s} worst {spec.fmt(w.get('worst')):>10s}  at {len(w.get('corners', []))} "
                         f"corner(s){gone}: {', '.join(w.get('corners', []))}")
    for i in data["items"]:
        lines.append(f"- not built: {i['id']}: {i.get('what', '')} (missing: {', '.join(i['missing'])})")
    return "\n".join(lines)


def markdown(data: dict) -> str:
    """The list as the datasheet shows it: each row's limit, worst figure per run, attempts."""
    rows = {r.id: r for r in spec.load_table()}
    out = ["| row | limit | run | worst figure | failing corners | attempts |", "|---|---|---|---|---|---|"]
    for e in data["rows"]:
        r = rows[e["id"]]
        for run, w in (e.get("where") or {}).items():
            out.append(f"| {e['id']} | {r.limit_text()} {r.unit} | {run} | {spec.fmt(w.get('worst'))} | "
                       f"{len(w.get('corners', []))} ({len(w.get('unmeasured', []))} unmeasured) | "
                       f"{len(e.get('attempts') or [])} |")
    out += ["", *[f"- Not built: **{i['id']}**: {i.get('what', '')} Missing: {', '.join(i['missing'])}."
                  for i in data["items"]]]
    return "\n".join(out)
