"""The capless source/sink LDO as one parametrised generator, plus the block's reference
divider and enable logic.

`ldo_2v0` and `ldo_1v0` are the same circuit (`ldo(name, LdoSizes)`) with their own sizes:
- output: PMOS pass device from vdd33 (sources) and NMOS pass device to vss (sinks), common
  source, so the rail can be held at any level between ~0.3 V and ~3 V;
- error amplifier: degenerated PMOS pair folded into NMOS cascodes with a PMOS mirror; its
  output branch holds a floating class-AB pair (Monticelli) between the two pass gates, biased
  by replica stacks so the quiescent pass current is (replica current) x (replica ratio);
- unity-gain follower of `vref` (no feedback divider): `fb` is the sense input, tied to `out`
  at the block (a separate pin lets a bench break the loop); Miller caps from out to both gates;
- en low: bias resistor cut, pass gates pulled to their off rails, output pulled to vss; the
  PMOS pass device sits under a header switch (SH) so that, disabled, the two share the 3.3 V
  and their leakage (GIDL at 27 C, sub-threshold at 125 C) drops ~4-6x.
"""
from __future__ import annotations

from pathlib import Path

from .. import pdk
from ..netlist import Cap, Inst, Mos, Res, Subckt, fingers, write_cdl, write_spice
from .sizing import LDO_1V0, LDO_2V0, LdoSizes, RefSizes, EnableSizes

N, P = pdk.NMOS, pdk.PMOS
HERE = Path(__file__).resolve().parent
LDO_PORTS = ("out", "fb", "vref", "en", "enb", "pgn", "vdd33", "vss")
REF_PORTS = ("vref2", "vref1", "enb", "vdd3", "vss")
EN_PORTS = ("en", "en_i", "enb", "pgn", "vdd3q", "vout", "vdd33", "vdd3", "vss")


def mos(name, d, g, s, b, kind, wl, finger_max: float = 5e-6) -> Mos:
    w, l = wl
    return Mos(name, d, g, s, b, kind, w, l, fingers(w, finger_max))


GRID = 5e-9            # manufacturing grid: a width off it cannot be drawn


def scaled(wl, k: float) -> tuple:
    """wl with its width times k, on the grid (a replica of 1/36 of 160 um is 4.445 um)."""
    return (round(wl[0] * k / GRID) * GRID, wl[1])


def error_amp(z: LdoSizes) -> tuple:
    """Folded-cascode error amplifier.  A PMOS pair in weak inversion (high gm: small offset
    from the mirrors) folds into NMOS cascodes; a PMOS mirror closes the two branches, so their
    currents balance by construction.  The output branch runs MP4 -> gp -> floating class-AB
    pair -> gn -> MC2, so the signal moves both pass gates.  The cascode gate is a replica
    diode raised by I*R (two rppd in ratio), so the fold nodes sit a fixed ~0.25 V above vss
    and MC2 stays saturated down to gn ~0.4 V."""
    return (
        mos("MT", "tail", "pb", "vdd33", "vdd33", P, z.tail),
        mos("M1", "f1", "fb", "tail", "vdd33", P, z.pair),
        mos("M2", "f2", "vref", "tail", "vdd33", P, z.pair),
        mos("MF1", "f1", "nb", "vss", "vss", N, z.fold),
        mos("MF2", "f2", "nb", "vss", "vss", N, z.fold),
        mos("MC1", "d1", "ncas", "f1", "vss", N, z.casc),
        mos("MC2", "gn", "ncas", "f2", "vss", N, z.casc),
        mos("MP3", "d1", "d1", "vdd33", "vdd33", P, z.mirror),
        mos("MP4", "gp", "d1", "vdd33", "vdd33", P, z.mirror),
        mos("MCS", "ncas", "pb", "vdd33", "vdd33", P, z.bias_p),
        mos("MCB", "ncas", "ncas", "xcas", "vss", N, z.casc_bias),
        # rppd like RB: the fold-node level I*R is then a resistor ratio, flat over temperature
        Res("RCB", "xcas", "vss", "vss", "rppd", *z.casc_res),
    )


def slew_boost(z: LdoSizes) -> tuple:
    """Slew boost for large errors (start-up, big load steps), proportional and self-ending.
    The tail carries more than one fold current, so once out falls ~25 mV below vref M1's
    excess over MF1 has nowhere to go but the NMOS diode MD1 at f1 (off at the normal ~0.25 V),
    and MX1/MX3 pull k times that excess out of gn and gp: the NMOS pass turns off and the PMOS
    pass on.  MX1 matters at start-up: the rising rail kicks gn up through CCN, and without it
    both pass devices ended on together (class-AB pair collapsed, ~7 mA, measured).  MD2/MX2
    do the mirror image for out above vref, through the PMOS mirror MXP into gp.  Small-area
    devices keep f1/f2 fast, so the boost ends within ~1 ns of the error."""
    return (
        mos("MD1", "f1", "f1", "vss", "vss", N, z.sre_diode),
        mos("MX1", "gn", "f1", "vss", "vss", N, z.sre_gn),
        mos("MX3", "gp", "f1", "vss", "vss", N, z.sre_gp),
        mos("MD2", "f2", "f2", "vss", "vss", N, z.sre_diode),
        mos("MX2", "xp", "f2", "vss", "vss", N, z.sre_out),
        mos("MXD", "xp", "xp", "vdd33", "vdd33", P, z.sre_pmirror),
        mos("MXP", "gp", "xp", "vdd33", "vdd33", P, z.sre_pmirror),
        # "not in regulation": a copy of either boost current pulls the shared pgn node low
        mos("MS1", "pgn", "f1", "vss", "vss", N, z.sre_sense),
        mos("MS2", "pgn", "f2", "vss", "vss", N, z.sre_sense),
        # ... and a bias-derived pull-up charges it, so power-good cannot precede the bias
        mos("MPG", "pgn", "pb", "vdd33", "vdd33", P, z.bias_p),
    )


def ldo(name: str, z: LdoSizes) -> Subckt:
    k = z.replica_ratio
    items = (
        # bias current: rppd from vdd33 into an NMOS diode of bias_ratio units; nb/pb are the
        # mirror gates.  rppd (+170 ppm/K), not rhigh (-2300 ppm/K): the bias then moves ~7 %
        # from -40 to 125 C instead of ~60 %, so the cold corner keeps its slew current and the
        # hot one does not set the quiescent row (sizing.bias_spread)
        mos("SB", "rb", "enb", "vdd33", "vdd33", P, z.switch),
        Res("RB", "rb", "nb", "vss", "rppd", *z.bias_res),
        # (wide fingers: MB0 only sets the absolute current, which RB defines anyway)
        mos("MB0", "nb", "nb", "vss", "vss", N, scaled(z.bias_n, z.bias_ratio), z.wide_finger),
        mos("MB1", "pb", "nb", "vss", "vss", N, z.bias_n),
        mos("MBP", "pb", "pb", "vdd33", "vdd33", P, z.bias_p),
        # start-up kicks: the enable edges dump charge into the mirror gates, which the
        # resistor alone would charge in ~C*Vgs/I ~ 100 ns (the diodes absorb any excess).
        # CKP is driven by enk, a local inverter of en, not by enb: enb falls before en rises,
        # while SPB (gate en) still ties pb to vdd33, so that kick was lost and the tail stayed
        # starved until pb crept down (~40 ns schematic / ~75 ns extracted of dead time)
        Cap("CKN", "en", "nb", *z.kick_n),
        mos("MKP", "enk", "en", "vdd33", "vdd33", P, z.kick_inv_p),
        mos("MKN", "enk", "en", "vss", "vss", N, z.kick_inv_n),
        Cap("CKP", "pb", "enk", *z.kick_p),
        Cap("CKC", "en", "ncas", *z.kick_c),
    ) + error_amp(z) + slew_boost(z) + (
        # floating class-AB pair between the pass gates, and its two replica bias stacks
        mos("MAP", "gn", "vbp", "gp", "gp", P, z.ab_p),
        mos("MAN", "gp", "vbn", "gn", "vss", N, z.ab_n),
        mos("MRP1", "r1", "r1", "vdd33", "vdd33", P, scaled(z.pass_p, 1 / k)),
        mos("MRP2", "vbp", "vbp", "r1", "r1", P, z.ab_rep_p),
        mos("MRPS", "vbp", "nb", "vss", "vss", N, z.rep_sink),
        mos("MRNS", "vbn", "pb", "vdd33", "vdd33", P, z.rep_src),
        mos("MRN2", "vbn", "vbn", "r2", "vss", N, z.ab_rep_n),
        mos("MRN1", "r2", "r2", "vss", "vss", N, scaled(z.pass_n, 1 / k)),
        # output stage and compensation
        mos("SH", "vp", "enb", "vdd33", "vdd33", P, z.header, z.wide_finger),
        mos("MPP", "out", "gp", "vp", "vp", P, z.pass_p, z.wide_finger),
        mos("MNP", "out", "gn", "vss", "vss", N, z.pass_n, z.wide_finger),
        Cap("CCP", "out", "zp", *z.cc),
        Res("RZP", "zp", "gp", "vss", "rppd", *z.rz),
        Cap("CCN", "out", "zn", *z.cc),
        Res("RZN", "zn", "gn", "vss", "rppd", *z.rz),
        # disabled: mirrors and pass devices off, output to vss
        mos("SNB", "nb", "enb", "vss", "vss", N, z.switch),
        mos("SPB", "pb", "en", "vdd33", "vdd33", P, z.switch),
        # SGP holds gp at vdd33 a few ns after SH closes (RC on its gate): the jump of vp kicks
        # gp up through the pass device's Cgs, and a released gp would sit above vdd33
        Res("RDG", "en", "eng", "vss", "rppd", *z.sgp_delay_res),
        Cap("CDG", "eng", "vss", *z.sgp_delay_cap),
        mos("SGP", "gp", "eng", "vdd33", "vdd33", P, z.sgp),
        mos("SGN", "gn", "enb", "vss", "vss", N, z.switch),
        mos("SOUT", "out", "enb", "vss", "vss", N, z.pulldown),
        mos("SF1", "f1", "enb", "vss", "vss", N, z.switch),    # fold nodes would float and
        mos("SF2", "f2", "enb", "vss", "vss", N, z.switch),    # turn the boost devices on
        # rail decoupling
        mos("DCM", "vss", "out", "vss", "vss", N, z.decap_mos),
    ) + tuple(Cap(f"DC{i}", "out", "vss", *z.decap_mim) for i in range(z.decap_mim_count))
    return Subckt(name, LDO_PORTS, items,
                  doc=f"{name}: capless source/sink LDO, out = vref ({z.v_out:g} V nominal)")


def reference(z: RefSizes) -> Subckt:
    """Divider of vdd3 in three equal rppd segments: vref2 = 2/3 vdd3, vref1 = 1/3 vdd3, so the
    rails (and the trigger's thresholds) are ratiometric to vdd3.  A PMOS on top cuts it when
    disabled (both taps then rest at vss through the string); it is wide so its on-resistance
    moves the taps by < 0.1 %.  rppd, not rhigh: measured ratio mismatch (kit mismatch models,
    30 samples) 0.25 % for rppd against 0.82 % for rhigh at the same 0.5 x 50 um."""
    return Subckt("ldo_ref", REF_PORTS, (
        mos("ST", "rt", "enb", "vdd3", "vdd3", P, z.switch_p),
        Res("R3", "rt", "vref2", "vss", "rppd", *z.seg),
        Res("R2", "vref2", "vref1", "vss", "rppd", *z.seg),
        Res("R1", "vref1", "vss", "vss", "rppd", *z.seg),
    ), doc="ldo_ref: gated divider of vdd3, vref2 = 2/3 vdd3 and vref1 = 1/3 vdd3")


def enable(z: EnableSizes) -> Subckt:
    """en (3.3 V logic) buffered to en_i and inverted to enb on vdd33; the trigger's supply
    switch, closed only once both rails regulate; the output clamp.

    Disabled, the trigger is unpowered (vdd3q held at vss) and vout held at vss (NO): with its
    2 V and 1 V rails low the trigger decodes contradictory codes, and powered during the
    rails' ramp it was seen to latch with two output switches on, shorting vdd2 to vdd1 (both
    rails stuck near 0.85 V, ~4 mA).  So the header SQ closes on power-good: pgn is charged by
    a bias-derived PMOS in each LDO (~4 uA each, so not before the bias is up) over ~30 ns and
    pulled low by either LDO's boost sense (MS1/MS2: error above ~25 mV, either sign).  When
    pgn passes the high threshold of P4/N4 (weak N4) SQ closes, and the latch MLA/MLB holds pgn
    high against later load transients until en falls (MRS resets it)."""
    return Subckt("ldo_en", EN_PORTS, (
        mos("P1", "enb", "en", "vdd33", "vdd33", P, z.enb_p),
        mos("N1", "enb", "en", "vss", "vss", N, z.enb_n),
        mos("P2", "en_i", "enb", "vdd33", "vdd33", P, z.inv2_p),
        mos("N2", "en_i", "enb", "vss", "vss", N, z.inv2_n),
        mos("CPG", "vss", "pgn", "vss", "vss", N, z.pg_cap),
        mos("MRS", "pgn", "enb", "vss", "vss", N, z.switch_n),
        mos("P4", "hg", "pgn", "vdd33", "vdd33", P, z.inv1_p),
        mos("N4", "hg", "pgn", "vss", "vss", N, z.pg_inv_n),
        mos("MLB", "pl", "enb", "vdd33", "vdd33", P, z.latch),
        mos("MLA", "pgn", "hg", "pl", "vdd33", P, z.latch),
        mos("SQ", "vdd3q", "hg", "vdd3", "vdd3", P, z.header),
        mos("NQ", "vdd3q", "hg", "vss", "vss", N, z.switch_n),   # trigger held off until power-good
        mos("NO", "vout", "enb", "vss", "vss", N, z.out_clamp),
    ), doc="ldo_en: enable buffer, power-good latch, trigger supply switch, output clamp")


def cells(z2: LdoSizes = LDO_2V0, z1: LdoSizes = LDO_1V0, zr: RefSizes = RefSizes(),
          ze: EnableSizes = EnableSizes()) -> list[Subckt]:
    return [ldo("ldo_2v0", z2), ldo("ldo_1v0", z1), reference(zr), enable(ze)]


def write(folder: Path = HERE, stem: str = "ldo", **sizes) -> tuple[Path, Path]:
    """ldo.spice and ldo.cdl: ldo_2v0, ldo_1v0, ldo_ref and ldo_en."""
    title = "ldo: capless source/sink LDOs, reference and enable of blquad (IHP SG13G2 hv devices)"
    cs = cells(**sizes)
    return write_spice(folder / f"{stem}.spice", title, cs), write_cdl(folder / f"{stem}.cdl", title, cs)
