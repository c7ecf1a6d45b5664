"""The list of unmet figures (blquad/unmet.py): each of its four gates planted once and seen to
fail, the committed list against the committed release report, and a release refused while the
list holds a row without three attempts."""
import copy

import pytest

from blquad import spec, unmet
from blquad.__main__ import caught_by

ROWS = {r.id: r for r in spec.load_table()}
REPORT = """blquad release run: schematic (run release)
figure                                brief            limit      min      typ      max  MC mean   MC sd  result
----------------------------------------------------------------------------------------------------------------
threshold_fall_3                       0.34     0.29 .. 0.39   0.3105    0.341   0.4222   0.3425 0.002357  FAIL  ff_125C_v1.05@blquad=0.4222; ff_27C_v0.95@blquad=-
level_error_3                             -          <= 0.02 5.771e-12 9.02e-07 3.38e-06 9.022e-07 1.025e-08  pass
"""


def verdict(rid: str, value: float) -> spec.Verdict:
    return spec.judge(ROWS[rid], [("tt_27C", value)])


def listing(*entries) -> dict:
    return {"rows": [{"id": rid, "where": where, "attempts": [], "analysis": ""} for rid, where in entries], "items": []}


FAILING = {"worst": 0.42, "corners": ["tt_27C"]}


def test_a_failing_row_off_the_list_breaks_gate_a():
    problems = unmet.gate_problems(listing(), {"extracted": [verdict("threshold_fall_3", 0.42)]}, {})
    assert any(p.startswith("(a) threshold_fall_3") for p in problems), problems
    held = unmet.gate_problems(listing(("threshold_fall_3", {"extracted": FAILING})),
                               {"extracted": [verdict("threshold_fall_3", 0.42)]}, {})
    assert held == []


def test_a_listed_row_that_passes_now_breaks_gate_b():
    problems = unmet.gate_problems(listing(("threshold_fall_3", {"extracted": FAILING})),
                                   {"extracted": [verdict("threshold_fall_3", 0.34)]}, {})
    assert any(p.startswith("(b) threshold_fall_3") for p in problems), problems


def test_an_entry_without_a_measured_figure_breaks_gate_c():
    problems = unmet.gate_problems(listing(("threshold_fall_3", {"extracted": {"worst": None, "corners": []}})),
                                   {"extracted": [verdict("threshold_fall_3", 0.42)]}, {})
    assert any(p.startswith("(c) threshold_fall_3") for p in problems), problems


def test_a_release_failure_off_the_list_breaks_gate_d():
    release = unmet.parse_report(REPORT)
    assert list(release) == ["release"] and list(release["release"]) == ["threshold_fall_3"]
    f = release["release"]["threshold_fall_3"]
    assert f.worst == pytest.approx(0.4222) and f.unmeasured == ["ff_27C_v0.95@blquad"]
    problems = unmet.gate_problems(listing(), {}, release)
    assert any(p.startswith("(d) threshold_fall_3") for p in problems), problems


def test_the_committed_list_holds_against_the_committed_release_report():
    data = unmet.load()
    assert unmet.gate_problems(data, {}, unmet.release_failures()) == []
    assert any(i["id"] == "ternary_current_mode_schmitt" for i in data["items"])
    for e in data["rows"]:
        assert e["id"] in ROWS and e.get("analysis"), e["id"]


def test_a_release_is_refused_while_a_row_lacks_three_attempts_or_a_part_is_unbuilt():
    data = listing(("threshold_fall_3", {"release": FAILING}))
    assert unmet.release_blockers(data)
    data["rows"][0]["attempts"] = [{"what": str(k)} for k in range(unmet.RELEASE_ATTEMPTS)]
    data["rows"][0]["analysis"] = "out of reach: ..."
    assert unmet.release_blockers(data) == []
    data["items"] = [{"id": "x", "missing": ["cell"]}]
    assert unmet.release_blockers(data)


def test_recording_a_run_keeps_the_engineers_part_and_drops_what_passes():
    data = listing(("threshold_fall_3", {"release": FAILING, "extracted": FAILING}))
    data["rows"][0]["attempts"] = [{"what": "kept"}]
    out = unmet.record(copy.deepcopy(data), "extracted", unmet.failures_of([verdict("loop_width_3", 0.2)]))
    assert [e["id"] for e in out["rows"]] == ["threshold_fall_3", "loop_width_3"]
    assert list(out["rows"][0]["where"]) == ["release"] and out["rows"][0]["attempts"] == [{"what": "kept"}]
    assert out["rows"][1]["where"]["extracted"]["worst"] == pytest.approx(0.2)


def test_a_fault_is_caught_only_by_a_row_the_design_meets():
    listed = next(e["id"] for e in unmet.load()["rows"] if "schematic" in e["where"])
    assert caught_by([verdict(listed, -9.0)]) == []
    assert caught_by([verdict("level_error_2", 0.5)]) == ["level_error_2"]
