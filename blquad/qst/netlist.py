"""The quaternary Schmitt trigger core `qst` as subcircuits.

Three identical six-transistor Schmitt comparators sit on the 3-2, 2-1 and 1-0 V spans,
each with its NMOS in a p-well at its own low rail and its PMOS in an n-well at its own high
rail, so all three see the same bias and share one sizing.  Each decision is translated to a
0-3 V signal (differential cascode-voltage-switch level shifters), decoded in 3 V logic and
drives one of four switches that connect vout to vdd3, vdd2, vdd1 or vss with at least 2 V
of gate drive: in 0,1,2,3 V -> out 3,2,1,0 V.
"""
from __future__ import annotations

from pathlib import Path

from .. import pdk
from ..netlist import Inst, Mos, Subckt, fingers, write_cdl, write_spice
from .sizing import QstSizes

N, P = pdk.NMOS, pdk.PMOS
HERE = Path(__file__).resolve().parent
PORTS = ("vin", "vout", "vdd3", "vdd2", "vdd1", "vss")


def mos(name, d, g, s, b, kind, wl) -> Mos:
    w, l = wl
    return Mos(name, d, g, s, b, kind, w, l, fingers(w))


def schmitt(z: QstSizes, name: str = "qst_schmitt") -> Subckt:
    """Six-transistor Schmitt comparator on the span lo..hi; out = hi for in low."""
    return Subckt(name, ("in", "out", "hi", "lo"), (
        mos("P1", "ps", "in", "hi", "hi", P, z.p_stack),
        mos("P2", "out", "in", "ps", "hi", P, z.p_stack),
        mos("P3", "lo", "out", "ps", "hi", P, z.p_feedback),
        mos("N1", "out", "in", "ns", "lo", N, z.n_stack),
        mos("N2", "ns", "in", "lo", "lo", N, z.n_stack),
        mos("N3", "hi", "out", "ns", "lo", N, z.n_feedback),
    ), doc="qst_schmitt: six-transistor Schmitt comparator; N3/P3 are the feedback devices")


def inverter(name: str, wp, wn) -> Subckt:
    return Subckt(name, ("a", "y", "hi", "lo"), (
        mos("P", "y", "a", "hi", "hi", P, wp),
        mos("N", "y", "a", "lo", "lo", N, wn),
    ))


def shift_n(name: str, w_in, w_latch) -> Subckt:
    """Cascode-voltage-switch level shifter, NMOS inputs sourced at `src` (1 V of gate drive)
    against a PMOS latch on `top`: q goes to `top` when `a` is high, qb to `src`."""
    return Subckt(name, ("a", "ab", "q", "qb", "src", "top"), (
        mos("NA", "qb", "a", "src", "src", N, w_in),
        mos("NB", "q", "ab", "src", "src", N, w_in),
        mos("PA", "q", "qb", "top", "top", P, w_latch),
        mos("PB", "qb", "q", "top", "top", P, w_latch),
    ))


def shift_p(name: str, w_in, w_latch) -> Subckt:
    """The mirror image: PMOS inputs sourced at `src` against an NMOS latch on `bot`:
    q goes to `src` when `a` is low."""
    return Subckt(name, ("a", "ab", "q", "qb", "src", "bot"), (
        mos("PA", "q", "a", "src", "src", P, w_in),
        mos("PB", "qb", "ab", "src", "src", P, w_in),
        mos("NA", "q", "qb", "bot", "bot", N, w_latch),
        mos("NB", "qb", "q", "bot", "bot", N, w_latch),
    ))


def nand2(z: QstSizes) -> Subckt:
    return Subckt("qst_nand2", ("a", "b", "y", "vdd3", "vss"), (
        mos("PA", "y", "a", "vdd3", "vdd3", P, z.logic_p),
        mos("PB", "y", "b", "vdd3", "vdd3", P, z.logic_p),
        mos("NA", "y", "a", "nm", "vss", N, z.logic_n2),
        mos("NB", "nm", "b", "vss", "vss", N, z.logic_n2),
    ))


def nor2(z: QstSizes) -> Subckt:
    return Subckt("qst_nor2", ("a", "b", "y", "vdd3", "vss"), (
        mos("PA", "pm", "a", "vdd3", "vdd3", P, z.logic_p2),
        mos("PB", "y", "b", "pm", "vdd3", P, z.logic_p2),
        mos("NA", "y", "a", "vss", "vss", N, z.logic_n),
        mos("NB", "y", "b", "vss", "vss", N, z.logic_n),
    ))


FAULTS = {
    "feedback_2": "middle comparator's feedback transistors N3/P3 drawn at 1/10 of their width "
                  "(a finger-count slip): its loop collapses",
}


def core(z: QstSizes, fault: str | None = None) -> Subckt:
    """The whole trigger.  Comparator k (1 top, 2 middle, 3 bottom) gives xk, low when vin
    is above its loop; two span inverters buffer it (xkb, xkc); level shifters carry the
    decision to 0-3 V logic tk ('vin above loop k'), in two steps where one step would
    pit 1 V of gate drive against a 3 V latch; a NAND/NOR decode picks one output switch."""
    X = Inst
    spans = {1: ("vdd3", "vdd2"), 2: ("vdd2", "vdd1"), 3: ("vdd1", "vss")}
    items = []
    for k, (hi, lo) in spans.items():
        comparator = "qst_schmitt_fault" if (fault == "feedback_2" and k == 2) else "qst_schmitt"
        items += [X(f"C{k}", comparator, ("vin", f"x{k}", hi, lo)),
                  X(f"I{k}A", "qst_inv_span1", (f"x{k}", f"x{k}b", hi, lo)),
                  X(f"I{k}B", "qst_inv_span2", (f"x{k}b", f"x{k}c", hi, lo))]
    items += [
        # top: 2-3 V -> 1-3 V (PMOS inputs, latch on vdd1) -> 0-3 V
        X("L1A", "qst_shift_p1", ("x1c", "x1b", "u1", "u1b", "vdd3", "vdd1")),
        X("L1B", "qst_shift_p2", ("u1b", "u1", "t1", "t1b", "vdd3", "vss")),
        # middle: 1-2 V -> 1-3 V (NMOS inputs on vdd1) -> 0-3 V
        X("L2A", "qst_shift_n", ("x2b", "x2c", "u2", "u2b", "vdd1", "vdd3")),
        X("L2B", "qst_shift_p2", ("u2b", "u2", "t2", "t2b", "vdd3", "vss")),
        # bottom: 0-1 V -> 0-3 V (NMOS inputs on vss)
        X("L3", "qst_shift_n", ("x3b", "x3c", "t3", "t3b", "vss", "vdd3")),
        # decode: exactly one switch on per input band
        X("G3", "qst_inv_logic", ("t3b", "g3", "vdd3", "vss")),
        X("G2", "qst_nand2", ("t3", "t2b", "g2", "vdd3", "vss")),
        X("G1", "qst_nor2", ("t2b", "t1", "g1", "vdd3", "vss")),
        X("G0", "qst_inv_logic", ("t1b", "g0", "vdd3", "vss")),
        # output switches, each with >= 2 V of gate drive
        mos("SW3", "vout", "g3", "vdd3", "vdd3", P, z.switch_p),
        mos("SW2", "vout", "g2", "vdd2", "vdd3", P, z.switch_p),
        mos("SW1", "vout", "g1", "vdd1", "vss", N, z.switch_n),
        mos("SW0", "vout", "g0", "vss", "vss", N, z.switch_n),
    ]
    return Subckt("qst", PORTS, tuple(items), doc="qst: quaternary Schmitt trigger, in 0,1,2,3 V -> out 3,2,1,0 V")


def cells(z: QstSizes, fault: str | None = None) -> list[Subckt]:
    if fault is not None and fault not in FAULTS:
        raise ValueError(f"unknown qst fault {fault!r}: choose one of {', '.join(FAULTS)}")
    extra = [schmitt(z.scaled_feedback(0.1), "qst_schmitt_fault")] if fault == "feedback_2" else []
    return [schmitt(z)] + extra + [
            inverter("qst_inv_span1", *z.span_inv1), inverter("qst_inv_span2", *z.span_inv2),
            inverter("qst_inv_logic", z.logic_p, z.logic_n),
            shift_n("qst_shift_n", *z.shift_n), shift_p("qst_shift_p1", *z.shift_p1),
            shift_p("qst_shift_p2", *z.shift_p2), nand2(z), nor2(z), core(z, fault)]


def library(z: QstSizes) -> dict:
    return {c.name: c for c in cells(z)}


def transistor_count(z: QstSizes) -> int:
    lib = library(z)
    return lib["qst"].transistors(lib)


def write(z: QstSizes, folder: Path = HERE, stem: str = "qst", fault: str | None = None) -> tuple[Path, Path]:
    title = "qst: quaternary CMOS Schmitt trigger core (IHP SG13G2 hv devices)"
    if fault:
        title += f" -- PLANTED FAULT {fault}: {FAULTS[fault]}"
    folder.mkdir(parents=True, exist_ok=True)
    return (write_spice(folder / f"{stem}.spice", title, cells(z, fault)),
            write_cdl(folder / f"{stem}.cdl", title, cells(z, fault)))
