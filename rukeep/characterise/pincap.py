"""Pin capacitance of the pins that no timing bench measures (dynamic cells' lines and
inputs, tie cells' none): each pin's own rise and fall, the others held by sources."""
from __future__ import annotations

from pathlib import Path

from .. import spice
from ..spice import fmt
from .bench import TSTEP_FRACTION, CharError, Dut, full_ramp

CAP_DRIVEN_A = 1e-7     # A: a pin drawing more DC current than this is driven by the cell itself


def cap_deck(dut: Dut, pins: list, others: int = 0, slew: float = 0.15) -> str:
    """Input-capacitance bench for cells without timing tables: each signal pin in
    turn rises and falls (slew ns, 20-80 %) with every other signal pin held at `others`
    (0 or 1) by a source; charge from the pin's source / V, and the pin's DC current at
    the end of each half (a pin that the cell itself drives in that state draws it)."""
    V, ports, dirs, name = dut.V, dut.ports, dut.dirs, dut.name
    node = {p: ("vdd" if p == "VDD" else "0" if p == "VSS" else f"n_{p.lower()}") for p in ports}
    lines = [spice.header(f"rukeep pin capacitance {name} {dut.corner.name}", dut.corner),
             ".option rshunt=1e12", f".include {dut.netlist}", f"VDD vdd 0 {fmt(V)}"]
    for p in ports:
        if p in ("VDD", "VSS"):
            continue
        if dirs[p] == "O":
            lines.append(f"CL_{p} {node[p]} 0 1f")
        else:
            lines.append(f"VP_{p} {node[p]} 0 pwl(0 0 1 0)")
    lines.append("XDUT " + " ".join(node[p] for p in ports) + f" {name}")
    lines.append(".control")
    full = full_ramp(slew)
    t0, t1, tend = 0.1, 5.0, 10.0
    held = fmt(V * others)
    sources = [p for p in ports if p not in ("VDD", "VSS") and dirs[p] != "O"]
    for k, pin in enumerate(pins):
        for p in sources:
            w = (f"[ 0 0 {fmt(t0)}n 0 {fmt(t0 + full)}n {fmt(V)} {fmt(t1)}n {fmt(V)} "
                 f"{fmt(t1 + full)}n 0 ]") if p == pin else f"[ 0 {held} 1 {held} ]"
            lines.append(f"alter @VP_{p}[pwl] = {w}")
        lines.append(f"tran {fmt(tend * TSTEP_FRACTION)}n {fmt(tend)}n")
        lines.append(f"meas tran qr integ i(VP_{pin}) from=0 to={fmt(t1)}n")
        lines.append(f"meas tran qf integ i(VP_{pin}) from={fmt(t1)}n to={fmt(tend)}n")
        lines.append(f"meas tran jr avg i(VP_{pin}) from={fmt(t1 - 0.5)}n to={fmt(t1)}n")
        lines.append(f"meas tran jf avg i(VP_{pin}) from={fmt(tend - 0.5)}n to={fmt(tend)}n")
        lines.append(f'echo "R key={k} qr=$&qr qf=$&qf jr=$&jr jf=$&jf"')
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pin_caps(dut: Dut, pins: list, work: Path) -> dict:
    """Each pin's capacitance with the other pins at 0; a pin that the cell drives in that
    state (rk_prech's BL with REQ = 0: the charge is the precharge current, not a capacitance)
    is measured with the others at 1 instead, and must not be driven there."""
    if not pins:
        return {}
    V, name, corner = dut.V, dut.name, dut.corner
    res = {}
    todo = list(pins)
    for others in (0, 1):
        if not todo:
            break
        out = spice.run(cap_deck(dut, todo, others), work / f"others{others}", f"{name} {corner.name} pin caps")
        recs = {int(r["key"]): r for r in spice.records(out)}
        again = []
        for k, p in enumerate(todo):
            r = recs.get(k, {})
            if not all(isinstance(r.get(f), float) for f in ("qr", "qf", "jr", "jf")):
                raise CharError(f"{name}: {corner.name}: no capacitance result for pin {p} ({work})")
            if max(abs(r["jr"]), abs(r["jf"])) > CAP_DRIVEN_A:
                again.append(p)
                continue
            cr, cf = -r["qr"] / V * 1e12, r["qf"] / V * 1e12
            res[p] = {"rise_capacitance": cr, "fall_capacitance": cf,
                      "rise_capacitance_range": [cr, cr], "fall_capacitance_range": [cf, cf]}
        todo = again
    if todo:
        raise CharError(f"{name}: {corner.name}: pins {todo} are driven by the cell with the other pins at 0 "
                        f"and at 1: no state to measure their capacitance in ({work})")
    return res
