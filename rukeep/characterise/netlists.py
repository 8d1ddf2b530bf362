"""The netlists the benches include and what they tell of the cell: ports in order,
their directions, internal nets."""
from __future__ import annotations

import re
from pathlib import Path

from ..pex import lumped_path
from .bench import CharError


def subckt_ports(text: str, name: str) -> list:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise CharError(f"{name}: netlist has no .subckt {name}")
    return [p for p in m.group(1).split() if "=" not in p]


def pin_directions(text: str, name: str) -> dict:
    """Port -> I/O/B from xschem's *.PININFO line, in port order."""
    ports = subckt_ports(text, name)
    m = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M)
    if not m:
        raise CharError(f"{name}: netlist has no *.PININFO line")
    d = dict(t.split(":") for t in m.group(1).split())
    missing = [p for p in ports if p not in d]
    if missing:
        raise CharError(f"{name}: *.PININFO lacks {missing}")
    return {p: d[p] for p in ports}


def subckt_nets(text: str, name: str) -> list:
    """Internal nets of a subckt (terminals of its X/M devices that are not ports)."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise CharError(f"{name}: netlist has no .subckt {name}")
    ports = set(subckt_ports(text, name))
    nets = set()
    for line in m.group(1).splitlines():
        t = line.split()
        if t and t[0][0] in "XxMm" and len(t) >= 6:
            nets.update(t[1:5])
    return sorted(n for n in nets if n not in ports)


def has_devices(netlist: Path) -> bool:
    return bool(re.search(r"^\s*[XM]\S*\s.*sg13_hv_[np]mos", Path(netlist).read_text(), re.M | re.I))


def cell_netlist(name: str, out_dir: Path) -> tuple:
    """(netlist path, 'extracted' | 'schematic')."""
    pex = Path(out_dir) / "pex" / f"{name}.spice"
    if pex.exists():
        return pex, "extracted"
    sch = Path(out_dir) / f"{name}.spice"
    if not sch.exists():
        raise CharError(f"{name}: no netlist ({pex} nor {sch})")
    return sch, "schematic"


def sim_netlist(name: str, out_dir: Path, netlist: Path) -> Path:
    """The netlist every characterisation run uses: the extracted one with its wire
    resistors shorted (rukeep.pex.lumped), or `netlist` itself when it is not the
    extracted one.  Every device and every extracted capacitance is kept; the
    resistors klayout-pex finds inside a cell are at most a few tens of ohms (rk_dfrbp_1:
    0.03 to 34 ohm) against kilo-ohm channels, so delays move by well under 1 %, while
    ngspice runs about 5 times quicker (rk_dfrbp_1 constraint deck: 10.6 s -> 2.2 s).
    tests/test_liberty.py re-simulates one arc per cell on the full RC netlist
    against the tables, which keeps this choice checked."""
    lp = lumped_path(name, out_dir)
    if netlist == Path(out_dir) / "pex" / f"{name}.spice" and lp.exists():
        return lp
    return netlist


def cell_ports(name: str, out_dir: Path, extracted: bool = False) -> tuple:
    """(netlist, 'extracted' | 'schematic', ports, directions) of a built cell: the ports of the
    netlist the benches use, which must be the schematic's, with VDD and VSS among them.
    extracted=True (the build): the extracted netlist must exist."""
    out_dir = Path(out_dir)
    netlist, source = cell_netlist(name, out_dir)
    if extracted and source != "extracted":
        raise CharError(f"{name}: no extracted netlist {out_dir / 'pex' / (name + '.spice')} "
                        f"(the extraction step must run first)")
    sch = (out_dir / f"{name}.spice").read_text()
    dirs = pin_directions(sch, name)
    ports = subckt_ports(netlist.read_text(), name)
    if ports != subckt_ports(sch, name):
        raise CharError(f"{name}: extracted netlist ports {ports} differ from the schematic's "
                        f"{subckt_ports(sch, name)}")
    for p in ("VDD", "VSS"):
        if p not in ports:
            raise CharError(f"{name}: no {p} port")
    return netlist, source, ports, dirs
