"""Run ngspice benches: a bench is a plain ngspice deck with a .control section that
includes `corner.inc` (models, temperature, rails) and `dut.inc` (the block, wired by port
name).  Runs go in parallel, one folder each, and leave their log and waveforms there.

Contributors: read DEVELOPING.md (the field's rules, registry rules) before changing anything."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import pdk

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("BLQUAD_BUILD", ROOT / "build"))


class SimError(RuntimeError):
    pass


def subckt_ports(netlist: Path, name: str) -> list[str]:
    """Port names of `.subckt name` in a netlist, continuation lines included."""
    text = netlist.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*(?:\n\+.*)*)", text, re.I | re.M)
    if not m:
        raise SimError(f"no .subckt {name} in {netlist}")
    words = m.group(1).replace("\n+", " ").split()
    return [w.lower() for w in words if "=" not in w]


@dataclass
class Job:
    bench: Path                     # the ngspice deck
    corner: pdk.Corner
    dut: Path | None                # netlist holding the block under test (None: the bench has no DUT)
    subckt: str
    tag: str = ""                   # extra name for the run folder (e.g. fault or netlist kind)
    params: dict = field(default_factory=dict)    # .param/.csparam values for the deck
    connect: dict = field(default_factory=dict)   # port -> bench node where they differ
    files: dict = field(default_factory=dict)     # extra include files (name -> text), e.g. a stimulus
    options: str = ""               # extra .options for corner.inc, e.g. "klu" for an extracted netlist

    @property
    def folder(self) -> Path:
        parts = [self.subckt, self.bench.stem, self.corner.name] + ([self.tag] if self.tag else [])
        return BUILD / "sim" / "/".join(parts)


def _write_inputs(job: Job) -> Path:
    d = job.folder
    d.mkdir(parents=True, exist_ok=True)
    for name, text in job.files.items():
        (d / name).write_text(text)
    if ".spiceinit" not in job.files:           # a job may bring its own (the kit's + a model)
        shutil.copy(pdk.spiceinit(), d / ".spiceinit")
    # One thread per ngspice: jobs run in parallel on every core, and a second OpenMP thread
    # per run cost 1.7x the CPU time for 1.2x less wall time (block staircase, measured);
    # without this line OpenMP takes a thread per core in every run, and parallel runs of the
    # Verilog-A model on 2 cores took minutes instead of a second each (measured).
    with open(d / ".spiceinit", "a") as f:
        f.write("\nset num_threads=1\n")
    params = {f"{k}_rail": job.corner.rail(k) for k in pdk.RAILS}
    params.update(job.params)
    lines = [job.corner.spice()] + ([f".options {job.options}"] if job.options else [])
    lines += [f".param {k}={v}" for k, v in params.items()]
    lines += [f".csparam {k}={{{k}}}" for k in params]
    (d / "corner.inc").write_text("\n".join(lines) + "\n")
    dut = "* no device under test\n"
    if job.dut is not None:
        ports = subckt_ports(job.dut, job.subckt)
        nodes = " ".join(job.connect.get(p, p) for p in ports)
        dut = f".include {job.dut.resolve()}\nXdut {nodes} {job.subckt}\n"
    (d / "dut.inc").write_text(dut)
    shutil.copy(job.bench, d / job.bench.name)
    for f in d.glob("*.raw"):
        f.unlink()
    return d


def run(job: Job, timeout: float = 1800) -> Path:
    d = _write_inputs(job)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk.pdk_root().parent))
    p = subprocess.run(["ngspice", "-b", job.bench.name], cwd=d, env=env, capture_output=True,
                       text=True, timeout=timeout)
    (d / "ngspice.log").write_text(p.stdout + p.stderr)
    fatal = [l for l in (p.stdout + p.stderr).splitlines()
             if re.search(r"^\s*(Error|Fatal)|simulation\(s\) aborted|doAnalyses: TRAN:  Timestep too small", l, re.I)]
    if p.returncode != 0 or fatal:
        raise SimError(f"ngspice failed in {d} (exit {p.returncode}): {'; '.join(fatal[:3]) or 'see ngspice.log'}")
    return d


def cores() -> int:
    """Cores this process may use (CI may pin it to fewer than the machine has)."""
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 2)


# Monte Carlo samples per ngspice run at most: the slowest sample (the extracted block's
# staircase) takes ~80 s, so a run stays well inside run()'s timeout (the release's 200 LDO
# step samples in one run did not: 1800 s at sample ~180, measured).
MC_PER_JOB = 10


def mc_chunks(samples: int, seed0: int) -> list[tuple[int, int]]:
    """A Monte Carlo over the consecutive seeds from seed0, split into ngspice runs: (first
    seed, samples) of each, one run per core and at most MC_PER_JOB samples in a run."""
    if samples <= 0:
        return []
    per = min(MC_PER_JOB, -(-samples // cores()))
    return [(seed0 + k, min(per, samples - k)) for k in range(0, samples, per)]


def _run_parallel(jobs: list[Job], workers: int | None) -> list:
    """Futures of every job run in parallel on every core, once all have ended."""
    with ThreadPoolExecutor(workers or cores()) as pool:
        return [pool.submit(run, j) for j in jobs]


def run_all(jobs: list[Job], workers: int | None = None) -> list[Path]:
    """Run jobs in parallel on every core; a failed run raises after all have ended."""
    futures = _run_parallel(jobs, workers)
    errors = [f.exception() for f in futures if f.exception()]
    if errors:
        raise SimError("\n".join(str(e) for e in errors))
    return [f.result() for f in futures]


# ngspice's two sparse-matrix solvers solve the same equations with other pivoting.  KLU has
# no absolute pivot tolerance (Sparse 1.3 has PIVTOL as well as PIVREL), and on an extracted
# netlist at -40 C an off stack's fA-level conductances meet ohm-level resistor networks in one
# matrix: a DC sweep of the extracted trigger failed at ss/-40 C with KLU ("singular matrix",
# then "timestep too small" at one point) and ran through with Sparse, or the other way round,
# depending only on the order of the netlist's elements (measured).  A run one solver cannot
# finish is run once more with the other; the answer is the same equations' solution.
SOLVERS = ("klu", "sparse")
DEFAULT_SOLVER = "sparse"           # ngspice 45 without an option: "Using SPARSE 1.3"


def with_other_solver(job: Job) -> Job:
    words = job.options.split()
    current = next((w for w in words if w in SOLVERS), DEFAULT_SOLVER)
    other = next(s for s in SOLVERS if s != current)
    return replace(job, options=" ".join([w for w in words if w not in SOLVERS] + [other]))


def _failures(jobs: list[Job], futures: list) -> dict[Path, Exception]:
    out = {}
    for j, f in zip(jobs, futures):
        err = f.exception()
        if err is not None and not isinstance(err, (SimError, subprocess.TimeoutExpired)):
            raise err
        if err is not None:
            out[j.folder] = err
    return out


def run_tolerant(jobs: list[Job], workers: int | None = None) -> set[Path]:
    """Run jobs in parallel; a run ngspice could not finish is run again with the other
    solver (SOLVERS); the folders of the runs neither could finish (each reported), whose
    figures the caller stores as unmeasured, so they fail the spec check instead of stopping
    every other corner (a release run lost all its extracted figures to three)."""
    first = _failures(jobs, _run_parallel(jobs, workers))
    again = [with_other_solver(j) for j in jobs if j.folder in first
             and not isinstance(first[j.folder], subprocess.TimeoutExpired)]
    second = _failures(again, _run_parallel(again, workers)) if again else {}
    for j in again:
        state = "failed too" if j.folder in second else "finished"
        print(f"run failed ({first[j.folder]}); again with solver {j.options.split()[-1]}: {state}",
              file=sys.stderr)
    failed = {f: second.get(f, err) for f, err in first.items()
              if f in second or isinstance(err, subprocess.TimeoutExpired)}
    for err in failed.values():
        print(f"run failed, its figures are unmeasured: {err}", file=sys.stderr)
    return set(failed)


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """All vectors of an ngspice raw file, by lower-case name (v(x) -> 'x' as well)."""
    from spicelib import RawRead
    raw = RawRead(str(path), verbose=False)
    out = {}
    for name in raw.get_trace_names():
        data = np.real(np.asarray(raw.get_trace(name).get_wave(0)))
        key = name.lower()
        out[key] = data
        m = re.fullmatch(r"v\((.+)\)", key)
        if m:
            out[m.group(1)] = data
    return out
