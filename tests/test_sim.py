"""The bench runner (blquad/sim.py): Monte Carlo split into runs, a run that ngspice cannot
finish recorded without stopping the others."""
import math

import pytest

from blquad import pdk, sim, spec

GOOD = """* divider
.include corner.inc
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
write op.raw v(b)
quit
.endc
.end
"""
BROKEN = GOOD.replace("R2 b 0 1k", "X2 b 0 no_such_subcircuit")


def test_monte_carlo_chunks_cover_every_seed_once_in_short_runs():
    for n in (1, 5, 30, 200):
        chunks = sim.mc_chunks(n, 1000)
        seeds = [s for s0, m in chunks for s in range(s0, s0 + m)]
        assert seeds == list(range(1000, 1000 + n))
        assert all(0 < m <= sim.MC_PER_JOB for _, m in chunks)
    assert sim.mc_chunks(0, 1) == []


def test_a_run_that_fails_is_recorded_and_the_others_finish(tmp_path):
    benches = {}
    for name, text in (("good", GOOD), ("broken", BROKEN)):
        benches[name] = tmp_path / f"{name}.cir"
        benches[name].write_text(text)
    jobs = {name: sim.Job(path, pdk.Corner(), None, "test_sim", tag="tolerant") for name, path in benches.items()}
    failed = sim.run_tolerant(list(jobs.values()))
    assert failed == {jobs["broken"].folder}
    assert sim.read_raw(jobs["good"].folder / "op.raw")["b"][0] == pytest.approx(0.5, rel=1e-6)


def test_unmeasured_rows_fail_the_check():
    nan = spec.unmeasured("qst", "dc")
    assert "threshold_rise_2" in nan and all(math.isnan(v) for v in nan.values())
    row = next(r for r in spec.load_table() if r.id == "threshold_rise_2")
    assert spec.judge(row, [("tt_27C", 1.65), ("sf_m40C", nan["threshold_rise_2"])]).ok is False



def test_a_run_one_solver_cannot_finish_is_run_with_the_other(tmp_path, monkeypatch):
    bench = tmp_path / "good.cir"
    bench.write_text(GOOD)
    real_run = sim.run

    def klu_fails(job, timeout=1800):
        if "klu" in job.options.split():
            raise sim.SimError("singular matrix (planted)")
        return real_run(job, timeout)
    monkeypatch.setattr(sim, "run", klu_fails)
    job = sim.Job(bench, pdk.Corner(), None, "test_sim", tag="solver", options="klu")
    assert sim.run_tolerant([job]) == set()
    assert "Using SPARSE" in (job.folder / "ngspice.log").read_text()
    both = sim.Job(tmp_path / "missing.cir", pdk.Corner(), None, "test_sim", tag="solver_both", options="klu")
    monkeypatch.setattr(sim, "run", lambda job, timeout=1800: (_ for _ in ()).throw(sim.SimError("fails")))
    assert sim.run_tolerant([both]) == {both.folder}


def test_the_other_solver_keeps_the_other_options():
    job = sim.Job(sim.ROOT / "x.cir", pdk.Corner(), None, "t", options="reltol=1e-4 klu")
    assert sim.with_other_solver(job).options == "reltol=1e-4 sparse"
    assert sim.with_other_solver(sim.with_other_solver(job)).options == "reltol=1e-4 klu"
    assert sim.with_other_solver(sim.Job(sim.ROOT / "x.cir", pdk.Corner(), None, "t")).options == "klu"
