import math

import pytest

from blquad import spec


def row(**kw):
    base = dict(id="x", figure="x", unit="V", reference=1.0, block="qst", bench="dc", min=0.9, max=1.1)
    base.update(kw)
    return spec.Row(**base)


def test_a_failing_corner_fails_the_row():
    v = spec.judge(row(), [("tt_27C", 1.0), ("ss_m40C", 1.2)])
    assert v.ok is False and "ss_m40C" in v.why


def test_monte_carlo_is_judged_at_three_sigma():
    samples = [(f"tt_27C_mc{i}", 1.0 + (0.04 if i % 2 else -0.04)) for i in range(30)]
    assert spec.judge(row(), samples).ok is False          # sigma 40 mV: mean +- 3 sigma leaves 0.9..1.1
    tight = [(c, 1.0 + (v - 1.0) / 10) for c, v in samples]
    assert spec.judge(row(), tight).ok is True
    assert spec.judge(row(mc="samples"), samples).ok is True


def test_unmeasurable_value_fails():
    assert spec.judge(row(), [("tt_27C", math.nan)]).ok is False


def test_every_failing_corner_is_named():
    corners = [(f"c{k}", 2.0) for k in range(9)]
    assert all(f"c{k}=2" in spec.judge(row(), corners).why for k in range(9))


def test_the_table_has_every_row_of_the_brief():
    ids = {r.id for r in spec.load_table()}
    need = {f"threshold_{d}_{k}" for d in ("rise", "fall") for k in (1, 2, 3)} | {f"loop_width_{k}" for k in (1, 2, 3)}
    need |= {f"level_error_{k}" for k in range(4)} | {"rail_droop_2v", "rail_droop_1v", "startup_time",
                                                       "off_current_27c", "off_current_125c", "area"}
    assert need <= ids
    for r in spec.load_table():
        assert r.reference is not None, r.id       # every row prints the brief's figure or "-"


def test_a_limit_can_only_be_the_tables_own():
    with pytest.raises(TypeError):
        row(revised={"min": 0.5, "max": 1.5, "reason": "a note"})


def test_rows_without_bench_do_not_fail_but_rows_with_one_must_measure():
    rows = [row(id="a"), row(id="b", bench=None)]
    verdicts = [spec.judge(r, []) for r in rows]
    assert [v.row.id for v in spec.failed(verdicts)] == ["a"]
