"""Stimulus and test benches: the DUT (its extracted RC netlist) with every input driven
either by an ideal ramp or through a real rukeep cell (the extracted rk_inv_1, fed by an
ideal ramp, its output loaded by a capacitor that sets the slew), a 0 V probe source in
series with each driven pin (its current: the pin's charge), one load capacitor per
output, and its own VDD source (drivers have another), so that the DUT's supply energy
is measured alone.

A Stimulus is the initial level of every pin plus a list of edges (pin, level, 50 %
time, 20-80 % slew).  A pin driven through the inverter gets the inverted edge at the
driver's input (DRIVER_IN_SLEW); its edge at the DUT arrives later and with the slew the
driver makes, and is measured there."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .sim import Tran, header, num

SLEW_LO, SLEW_HI = 0.2, 0.8
DRIVER = "rk_inv_1"
DRIVER_IN_SLEW = 0.05e-9      # s: the ideal ramp at the driver's input


@dataclass
class Edge:
    pin: str
    level: int
    t50: float      # s, at the source
    slew: float     # s, 20-80 % (ideal); the driver's input ramp for a driven pin
    prelude: bool = False     # an edge that only sets a state up (not measured)
    target: float = None      # s: the slew asked for at the DUT's pin (a driven pin: about that)

    @property
    def start(self) -> float:
        return self.t50 - 0.5 * self.slew / (SLEW_HI - SLEW_LO)

    @property
    def end(self) -> float:
        return self.t50 + 0.5 * self.slew / (SLEW_HI - SLEW_LO)


@dataclass
class Stimulus:
    init: dict                       # pin -> 0/1 at t = 0
    edges: list = field(default_factory=list)
    driven: dict = field(default_factory=dict)    # pin -> driver load capacitor (F)
    loads: dict = field(default_factory=dict)     # output -> load (F)
    tstop: float = 0.0
    quiet: float = 0.0       # the set-up is over: the check starts looking here
    iq0: int = None          # the stored value the run starts from (held by .nodeset), if any
    tmax: float = None       # s: a cap on the run's largest time step (measure.run_settled's output-edge rule)

    def add(self, pin: str, level: int, t50: float, slew: float, prelude: bool = False) -> Edge:
        e = Edge(pin, level, t50, DRIVER_IN_SLEW if pin in self.driven else slew, prelude, slew)
        self.edges.append(e)
        return e

    def pwl(self, pin: str, vdd: float, invert: bool = False) -> list:
        """[t, v, t, v, ...] of the pin's source."""
        lv = (lambda x: 1 - x) if invert else (lambda x: x)
        cur = self.init[pin]
        pts = [0.0, vdd * lv(cur)]
        for e in sorted((e for e in self.edges if e.pin == pin), key=lambda e: e.t50):
            if e.start <= pts[-2]:
                raise ValueError(f"edges of {pin} overlap at {e.t50:.4g} s")
            pts += [e.start, vdd * lv(cur), e.end, vdd * lv(e.level)]
            cur = e.level
        return pts

    def windows(self) -> list:
        """[(edge, window start, window end)]: from an edge's start to the next edge's start."""
        es = sorted(self.edges, key=lambda e: e.start)
        out = []
        for k, e in enumerate(es):
            end = es[k + 1].start if k + 1 < len(es) else self.tstop
            out.append((e, e.start, end))
        return out


def node(pin: str) -> str:
    return "n_" + pin.lower()


@dataclass
class Fixture:
    """The fixed part of a bench deck: which pins have sources, which are driven."""
    cell: object                     # cells.Cell
    corner: object                   # sim.Corner
    driven: list                     # pins driven through DRIVER
    driver_netlist: Path = None
    driver_ports: list = None        # DRIVER's ports (A Y VDD VSS order as in its netlist)
    dut_netlist: Path = None         # instead of the cell's extracted RC netlist (cells.merge_wires)

    @property
    def pins(self) -> list:
        return self.cell.inputs + self.cell.inouts

    def netlist(self, title: str, nodeset: dict = None) -> list:
        """nodeset: {node inside the cell or 'pin:<output>': V}, the DC start of the runs."""
        c, V = self.cell, self.corner.vdd
        inc = [self.dut_netlist or c.netlist] + ([self.driver_netlist] if self.driven else [])
        L = header(title, self.corner, inc)
        L.append(f"VDD vdd 0 {num(V)}")
        if self.driven:
            L.append(f"VDRV vdrv 0 {num(V)}")
        for p in self.pins:
            if p in self.driven:
                pn = {"A": f"s_{p.lower()}", "Y": f"d_{p.lower()}", "VDD": "vdrv", "VSS": "0"}
                L.append(f"VS_{p} s_{p.lower()} 0 pwl(0 0 1 0)")
                L.append(f"XDRV_{p} " + " ".join(pn[q] for q in self.driver_ports) + f" {DRIVER}")
                L.append(f"CS_{p} d_{p.lower()} 0 1f")
                L.append(f"VP_{p} d_{p.lower()} {node(p)} 0")
            else:
                L.append(f"VS_{p} {node(p)} 0 pwl(0 0 1 0)")
        for o in c.outputs:
            L.append(f"CL_{o} {node(o)} 0 1f")
        names = {p: node(p) for p in c.ports}
        names.update(VDD="vdd", VSS="0")
        L.append("XDUT " + " ".join(names[p] for p in c.ports) + f" {c.name}")
        if nodeset:
            ns = [(node(n[4:]) if n.startswith("pin:") else f"xdut.{n}", v) for n, v in sorted(nodeset.items())]
            L.append(".nodeset " + " ".join(f"v({n})={num(v)}" for n, v in ns))
        return L

    def tran(self, st: Stimulus, tmax: float) -> Tran:
        """alter lines for one transient of this fixture."""
        V = self.corner.vdd
        al = []
        for p in self.pins:
            pts = st.pwl(p, V, invert=p in self.driven)
            al.append(f"alter @VS_{p}[pwl] = [ " + " ".join(num(x) for x in pts) + " ]")
            if p in self.driven:
                al.append(f"alter CS_{p} = {num(st.driven[p])}")
        for o in self.cell.outputs:
            al.append(f"alter CL_{o} = {num(st.loads.get(o, 1e-15))}")
        vec = [f"v({node(p)})" for p in self.pins] + [f"v({node(o)})" for o in self.cell.outputs]
        vec += ["i(vdd)"] + [f"i(vp_{p.lower()})" if p in self.driven else f"i(vs_{p.lower()})" for p in self.pins]
        return Tran(al, st.tstop, tmax, vec)


def pin_current(fx: Fixture, pin: str) -> tuple:
    """(vector name, sign): charge into the DUT pin = sign * integral of the vector."""
    if pin in fx.driven:
        return f"i(vp_{pin.lower()})", 1.0        # VP from the driver to the pin: current into the pin
    return f"i(vs_{pin.lower()})", -1.0           # an ideal source delivers -i
