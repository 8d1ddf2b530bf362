"""Parasitic extraction of a cell with klayout-pex (2.5D engine, R and C).

`extract(name, out_dir)` runs

    kpex --pdk ihp-sg13g2 --gds <out_dir>/<name>.gds --cell <name> --2.5D --mode RC

(kpex lives in its own venv, build/pexvenv, made by `make`) and writes
<out_dir>/pex/<name>.spice, the contract other steps rely on:

  * `.subckt <name> <ports>` with the ports in the order of the schematic's
    SPICE netlist (<out_dir>/<name>.spice) and its `*.PININFO` line;
  * transistors as X devices of the kit models (sg13_hv_nmos / sg13_hv_pmos,
    w l as ad ps pd as extracted), ready for ngspice with the kit's PSP models;
  * the extracted coupling/ground capacitors (C) and wire/contact resistors (R).

What is normalised, and why:
  * kpex names the subckt ports after the layout labels in its own order; they
    are mapped by name to the schematic order.  A schematic port with no label
    on a conducting shape, or a labelled layout net the schematic does not
    have, is an error naming the cell.
  * Cells are tapless: alone, the NWell and the substrate are nets of their own
    (kpex: `sub!` and an unnamed NWell net).  In a row the taps tie them to VDD
    and VSS, so the substrate becomes VSS and every net made only of NWell
    becomes VDD (found from the layers of each net in kpex's LVS database).
    Capacitors and resistors that then join a node to itself are dropped.
  * Inner nets are named, and devices ordered, by what they connect to (the classes of
    _canonical_order on the nets with their wires merged: `n1`, `n2`, ...), and so are the
    pieces of every net (`X.P0.nSD`, `X.$1.Metal1` -> `X.s<k>.nSD`, `X.s<k>.Metal1`:
    _canonical_pieces); R and C elements are sorted.  kpex's numbers change from run to
    run (rk_add2_cnear: in every run), and a renumbered netlist moves ngspice's figures.
    Where kpex also splits a net's coupling among its pieces differently (rk_add2_*), the
    RC netlist differs in those values, but what merges the wires, lumped() here and the
    independent check's DC netlist, is the same bytes.
  * The date header is dropped.
<out_dir>/pex/<name>.json records the mapping (well, substrate and inner nets)
and the element counts.  kpex's own run folder is <out_dir>/pex/kpex.
<out_dir>/pex/lumped/<name>.spice is the same netlist with its wire resistors
shorted (lumped()): for DC solves and long transients, where they change nothing.
"""
from __future__ import annotations

import functools
import json
import math
import os
import re
import shutil
import time
from pathlib import Path

from . import jobs, kit

ROOT = Path(__file__).resolve().parent.parent
KPEX = Path(os.environ.get("RUKEEP_KPEX", ROOT / "build" / "pexvenv" / "bin" / "kpex"))
SUPPLIES = ("VDD", "VSS")
WELL_LAYERS = {"nwell_drw", "nbulay_drw"}
SUB_LAYERS = {"pwell", "pwell_sub"}
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


class PexError(Exception):
    pass


def schematic_ports(spice_text: str, name: str) -> tuple:
    """(ports in order, the *.PININFO line or '') of the schematic subckt."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", spice_text, re.M | re.I)
    if not m:
        raise PexError(f"{name}: the schematic netlist has no .subckt {name}")
    info = re.search(r"^\*\.PININFO.*$", spice_text, re.M)
    return m.group(1).split(), (info.group(0) if info else "")


def pininfo(spice_text: str, name: str) -> dict:
    """Port -> direction letter (I, O, B) from the schematic's *.PININFO."""
    ports, line = schematic_ports(spice_text, name)
    dirs = dict(tok.split(":", 1) for tok in line.split()[1:] if ":" in tok)
    missing = [p for p in ports if p not in dirs]
    if missing:
        raise PexError(f"{name}: *.PININFO gives no direction for {', '.join(missing)}")
    return {p: dirs[p] for p in ports}


def _lines(text: str) -> list:
    """SPICE lines with '+' continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            out.append(raw.strip())
    return out


def parse_kpex(text: str, name: str) -> dict:
    """kpex's SPICE netlist -> {'ports', 'devices': [(name, [d,g,s,b], model, params)],
    'caps': [(a, b, value)], 'res': [(a, b, value)]}."""
    res = {"ports": None, "devices": [], "caps": [], "res": []}
    inside = False
    for ln in _lines(text):
        tok = ln.split()
        head = tok[0].upper()
        if head == ".SUBCKT":
            if tok[1] != name:
                continue
            res["ports"] = tok[2:]
            inside = True
        elif head == ".ENDS":
            inside = False
        elif not inside:
            continue
        elif head.startswith("X"):
            model = next((t for t in tok[1:] if t in MODELS), None)
            if model is None:
                raise PexError(f"{name}: extracted device {tok[0]} is not an hv MOSFET: {ln}")
            i = tok.index(model)
            if i != 5:
                raise PexError(f"{name}: extracted device {tok[0]} has {i - 1} terminals, not 4")
            res["devices"].append((tok[0], tok[1:5], model, tok[6:]))
        elif head.startswith("C") or head.startswith("R"):
            if len(tok) != 4:
                raise PexError(f"{name}: cannot read extracted element: {ln}")
            res["caps" if head.startswith("C") else "res"].append((tok[1], tok[2], tok[3]))
        else:
            raise PexError(f"{name}: unexpected line in the kpex netlist: {ln}")
    if res["ports"] is None:
        raise PexError(f"{name}: kpex wrote no .SUBCKT {name}")
    return res


_SUB = re.compile(r"^(.+?)\.((?:P|\$)\d+\.[A-Za-z0-9_]+)$")


def split_node(node: str) -> tuple:
    """kpex node -> (net, sub-node suffix or '')."""
    node = node.replace("\\", "")
    m = _SUB.match(node)
    return (m.group(1), m.group(2)) if m else (node, "")


def net_layers(lvsdb: Path, name: str) -> dict:
    """Net name -> set of layer names it has shapes on (kpex's LVS database)."""
    import klayout.db as kdb
    l2n = kdb.LayoutVsSchematic()
    l2n.read(str(lvsdb))
    circ = l2n.netlist().circuit_by_name(name)
    if circ is None:
        raise PexError(f"{name}: kpex's LVS database has no circuit {name}")
    layers = [(li, l2n.layer_name(li)) for li in l2n.layer_indexes()]
    out = {}
    for net in circ.each_net():
        out[net.expanded_name()] = {
            ln for li, ln in layers
            if ln and not l2n.shapes_of_net(net, l2n.layer_by_index(li), True).is_empty()}
    return out


def normalise(name: str, kp: dict, sch_ports: list, pininfo_line: str, layers: dict,
              header: str = "") -> tuple:
    """Map the kpex netlist onto the schematic ports; return (spice text, info dict)."""
    ports = [p.replace("\\", "") for p in kp["ports"]]
    nets = {split_node(n)[0] for d in kp["devices"] for n in d[1]}
    nets |= {split_node(n)[0] for e in kp["caps"] + kp["res"] for n in e[:2]}
    nets |= set(ports)
    subs = sorted(n for n in nets if n == "sub!" or (n in layers and layers[n] and layers[n] <= SUB_LAYERS))
    wells = sorted(n for n in nets if n not in sch_ports and n not in subs
                   and n in layers and layers[n] and layers[n] <= WELL_LAYERS)
    bulk_p = {split_node(d[1][3])[0] for d in kp["devices"] if d[2] == "sg13_hv_pmos"}
    floating_bulk = sorted(bulk_p - set(wells) - {"VDD"})
    if floating_bulk:
        raise PexError(f"{name}: pmos bulk on net(s) {', '.join(floating_bulk)}, which are not NWell-only nets or VDD")
    labelled = [p for p in ports if p not in subs]
    missing = [p for p in sch_ports if p not in labelled]
    if missing:
        raise PexError(f"{name}: port(s) {', '.join(missing)} of the schematic are not in the extracted layout "
                       f"(no label on a conducting shape; layout ports: {', '.join(labelled) or 'none'})")
    extra = [p for p in labelled if p not in sch_ports]
    if extra:
        raise PexError(f"{name}: layout label(s) {', '.join(extra)} are not ports of the schematic")

    base = {}
    for n in sorted(nets):
        if n in subs:
            base[n] = "VSS"
        elif n in wells:
            base[n] = "VDD"
        elif n in sch_ports:
            base[n] = n
        else:
            m = re.fullmatch(r"\$(\d+)", n)
            base[n] = f"i{m.group(1)}" if m else re.sub(r"[^A-Za-z0-9_]", "_", n)
    mapped_to_supply = set(subs) | set(wells)
    # Canonical inner names and device order: klayout-pex numbers the nets and orders the devices
    # differently from run to run (rk_add2_cnear: its inner nets renumbered in every run), and a
    # renamed or reordered netlist moves ngspice's figures in the fifth digit (the check's
    # operating point of a held adder state then converged or not).  The classes of lumped()
    # (_canonical_order), on the nets with their wires merged, name them; then the pieces.
    devs = [(d[0], [base[split_node(t)[0]] for t in d[1]], [d[2]] + list(d[3])) for d in kp["devices"]]
    parts = {}
    for a, b, v in kp["caps"]:
        a, b = sorted((base[split_node(a)[0]], base[split_node(b)[0]]))
        if a != b:
            parts.setdefault((a, b), []).append(_value(v))
    order, canon = _canonical_order(sch_ports, devs, {ab: math.fsum(vs) for ab, vs in parts.items()})
    base = {n: canon.get(b, b) for n, b in base.items()}
    upper = {p.upper() for p in sch_ports}
    clash = {b for n, b in base.items() if n not in subs + wells and n not in sch_ports and b.upper() in upper}
    if clash:
        raise PexError(f"{name}: inner net name(s) {', '.join(sorted(clash))} clash with ports (ngspice ignores case)")

    def node(n: str) -> str:
        net, sfx = split_node(n)
        if net in mapped_to_supply:
            return base[net]
        return base[net] + ("." + sfx.replace("$", "s") if sfx else "")

    out = [f"* {name}: extracted by klayout-pex (2.5D, RC) from the layout; rukeep.pex normalised it:",
           "* ports in schematic order; substrate -> VSS and NWell -> VDD (the row's taps tie them)."]
    if header:
        out.append(f"* {header}")
    out.append(f".subckt {name} {' '.join(sch_ports)}")
    if pininfo_line:
        out.append(pininfo_line)
    devices = []
    for k, swap in order:
        _, terms, model, params = kp["devices"][k]
        if swap:
            terms, params = [terms[2], terms[1], terms[0], terms[3]], _swap_sides(params)
        devices.append(([node(t) for t in terms], model, params))
    elements = {kind: [(node(a), node(b), v) for a, b, v in items if node(a) != node(b)]
                for kind, items in (("C", kp["caps"]), ("R", kp["res"]))}
    piece = _canonical_pieces(devices, elements)
    for i, (terms, model, params) in enumerate(devices, 1):
        out.append(f"XM{i} {' '.join(piece[t] for t in terms)} {model} {' '.join(params)}")
    for kind in ("C", "R"):
        elements[kind] = sorted((*sorted((piece[a], piece[b])), v) for a, b, v in elements[kind])
        out += [f"{kind}{i} {a} {b} {v}" for i, (a, b, v) in enumerate(elements[kind], 1)]
    ncap, nres = len(elements["C"]), len(elements["R"])
    ctot = math.fsum(_value(v) for _, _, v in elements["C"])
    out.append(".ends")
    inner = sorted({base[n] for n in nets if n not in mapped_to_supply and n not in sch_ports})
    info = {"cell": name, "ports": sch_ports, "kpex_ports": ports, "substrate_nets": subs,
            "well_nets": wells, "inner_nets": inner, "devices": len(kp["devices"]),
            "capacitors": ncap, "resistors": nres, "total_cap_fF": round(ctot * 1e15, 4)}
    return "\n".join(out) + "\n", info


_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def _value(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnumk]?)", v)
    if not m:
        raise PexError(f"cannot read value {v}")
    return float(m.group(1)) * _SCALE.get(m.group(2), 1.0)


def _write(path: Path, text: str):
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def run_kpex(name: str, gds: Path, run_dir: Path) -> tuple:
    """Run kpex; return (its SPICE netlist text, its LVS database path)."""
    if not KPEX.exists():
        raise PexError(f"{name}: kpex not found at {KPEX} (make installs it in build/pexvenv)")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [str(KPEX), "--pdk", kit.PDK, "--gds", str(gds), "--cell", name, "--2.5D", "--mode", "RC",
           "--threads", "1", "--out-dir", str(run_dir)]
    env = kit.env()
    p = jobs.run(cmd, capture_output=True, text=True, timeout=600, env=env)
    (run_dir / "kpex.out").write_text(p.stdout + p.stderr)
    nets = sorted(run_dir.glob("*/*_k25d_pex_netlist.spice"))
    dbs = sorted(run_dir.glob(f"*/{name}.lvsdb.gz"))
    if p.returncode != 0 or not nets or not dbs:
        tail = (p.stderr or p.stdout).strip()[-300:]
        raise PexError(f"{name}: kpex failed (exit {p.returncode}); see {run_dir}/kpex.out: {tail}")
    return nets[0].read_text(), dbs[0]


@functools.lru_cache(maxsize=None)
def kpex_version() -> str:
    """kpex's version (the extracted netlists' header): asked once per process (0.5 s a call)."""
    try:
        p = jobs.run([str(KPEX), "--version"], capture_output=True, text=True, timeout=60)
        return (p.stdout.strip().split() or ["?"])[-1]
    except OSError:
        return "?"


def extract(name: str, out_dir: Path) -> Path:
    """Extract build/cells/<name>/<name>.gds (cell <name>) -> <out_dir>/pex/<name>.spice."""
    out_dir = Path(out_dir)
    gds = out_dir / f"{name}.gds"
    sch = out_dir / f"{name}.spice"
    for f in (gds, sch):
        if not f.exists():
            raise PexError(f"{name}: {f} is missing (build the cell first)")
    sch_text = sch.read_text()
    sch_ports, info_line = schematic_ports(sch_text, name)
    pex_dir = out_dir / "pex"
    text, lvsdb = run_kpex(name, gds, pex_dir / "kpex")
    kp = parse_kpex(text, name)
    spice, info = normalise(name, kp, sch_ports, info_line, net_layers(lvsdb, name),
                            header=f"klayout-pex {kpex_version()}")
    path = pex_dir / f"{name}.spice"
    _write(path, spice)
    _write(pex_dir / f"{name}.json", json.dumps(info, indent=1, sort_keys=True) + "\n")
    lumped(path, lumped_path(name, out_dir))
    return path


def lumped(pex_netlist: Path, out: Path) -> Path:
    """The extracted netlist with its wire resistors shorted: nodes joined by an R
    become one node, capacitors are summed per node pair, and capacitors inside a
    node are dropped.  klayout-pex's resistors in these cells are at most a few
    tens of ohms (contacts, vias, short wires) against kilo-ohm channels, and
    keeping them makes ngspice tens of times slower on long transients (the adder
    ripple, state writes of many instances) while changing no DC figure; devices
    and every capacitance are kept as extracted.  Written atomically to `out`."""
    text = Path(pex_netlist).read_text()
    lines = []
    for l in text.splitlines():            # join continuation lines
        if l.startswith("+") and lines:
            lines[-1] += " " + l[1:]
        else:
            lines.append(l)
    parent = {}

    def find(n):
        while parent.get(n, n) != n:
            parent[n] = parent.get(parent[n], parent[n])
            n = parent[n]
        return n

    ports = []
    for l in lines:
        if l.lower().startswith(".subckt"):
            ports = l.split()[2:]
    rank = lambda n: (n not in ports, "." in n, len(n), n)  # noqa: E731  keep port and plain names
    for l in lines:
        f = l.split()
        if f and f[0][0] in "Rr":
            a, b = find(f[1]), find(f[2])
            if a != b:
                keep, drop = sorted((a, b), key=rank)
                parent[drop] = keep
    caps, devs, n_r = {}, [], 0
    for l in lines:
        f = l.split()
        if not f or f[0].startswith("*") or f[0].lower().startswith((".subckt", ".ends")):
            continue
        if f[0][0] in "Rr":
            n_r += 1
            continue
        if f[0][0] in "Cc":
            a, b = sorted((find(f[1]), find(f[2])))
            if a != b:
                caps.setdefault((a, b), []).append(_value(f[3]))
            continue
        if f[0][0] in "Xx":
            # X<name> d g s b model params: map the four nodes
            devs.append((f[0], [find(n) for n in f[1:5]], f[5:]))
            continue
        raise PexError(f"{pex_netlist}: unexpected line {l[:60]!r}")
    # Canonical order and names: klayout-pex numbers the nets and orders the devices of a
    # cell differently from run to run (rk_add2_*, rk_dfrbp_1), and a reordered netlist
    # moves ngspice's figures in the fifth digit.  Devices are ordered, and inner nodes
    # named, by classes refined from what they connect to (colour refinement), so equal
    # circuits give the same text.
    caps = {ab: math.fsum(vs) for ab, vs in caps.items()}     # exact sums: in any order the same
    devs, canon = _canonical_devices(ports, devs, caps)
    cc = {}
    for (a, b), v in caps.items():
        cc.setdefault(tuple(sorted((canon[a], canon[b]))), []).append(v)
    cc = {ab: math.fsum(vs) for ab, vs in cc.items()}
    name = Path(pex_netlist).stem
    head = [l for l in lines if l.startswith("*") or l.lower().startswith(".subckt")]
    res = [f"* {name}: rukeep.pex.lumped() of {Path(pex_netlist).name}: {n_r} resistors shorted, "
           f"{len(cc)} capacitors (summed per node pair)"] + head
    res += [" ".join([d] + [canon[n] for n in nodes] + params) for d, nodes, params in devs]
    res += [f"C{k} {a} {b} {c:.6g}" for k, ((a, b), c) in enumerate(sorted(cc.items()))]
    res += [f".ends {name}", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    _write(out, "\n".join(res))
    return out


def _refine(ports: list, devs: list, caps: dict) -> tuple:
    """Colour refinement: (net -> class, device index -> class), classes numbered by the
    sorted text of what they connect to (ports by name), never by kpex's names."""
    nets = sorted(set(ports) | {n for _, ns, _ in devs for n in ns} | {n for ab in caps for n in ab})
    col = {n: f"p:{n}" if n in ports else "i" for n in nets}
    near = {n: [] for n in nets}
    for (a, b), v in caps.items():
        near[a].append((b, f"{v:.5g}"))
        near[b].append((a, f"{v:.5g}"))
    on = {n: [] for n in nets}
    for k, (_, ns, _) in enumerate(devs):
        for role, n in zip("dgsb", ns):
            on[n].append((k, "ds" if role in "ds" else role))

    split = []
    for _, ns, params in devs:
        val = dict(p.split("=", 1) for p in params if "=" in p)
        base = [p for p in params if p.split("=")[0] not in ("as", "ad", "ps", "pd")]
        split.append((base, (val.get("ad"), val.get("pd")), (val.get("as"), val.get("ps"))))

    def dev_cols():      # the same whichever way round drain and source are written
        return [repr((base, col[ns[1]], sorted(((col[ns[0]],) + dr, (col[ns[2]],) + sr)), col[ns[3]]))
                for (_, ns, _), (base, dr, sr) in zip(devs, split)]

    classes = len(set(col.values()))
    for _ in range(len(nets)):
        dc = dev_cols()
        sig = {n: repr((col[n], sorted((dc[k], r) for k, r in on[n]), sorted((col[m], v) for m, v in near[n])))
               for n in nets}
        rank = {t: i for i, t in enumerate(sorted(set(sig.values())))}
        col = {n: f"p:{n}" if n in ports else f"c{rank[sig[n]]:05d}" for n in nets}
        if len(set(col.values())) == classes:
            break
        classes = len(set(col.values()))
    return col, dev_cols()


def _canonical_pieces(devices: list, elements: dict) -> dict:
    """{node: name} for the pieces of the nets (<net>.<piece>.<layer>; a net's own node keeps
    its name): <net>.s<k>.<layer>, k in the order of classes refined from what a piece
    connects to (the devices, already in canonical order, by index and terminal; R and C by
    value), never kpex's piece numbers.  Pieces alike in every respect keep kpex's order."""
    nodes = sorted({n for ts, _, _ in devices for n in ts} | {n for es in elements.values() for e in es for n in e[:2]})
    near = {n: [] for n in nodes}
    for kind, es in elements.items():
        for a, b, v in es:
            near[a].append((b, kind, v))
            near[b].append((a, kind, v))
    on = {n: [] for n in nodes}
    for i, (ts, _, _) in enumerate(devices):
        for role, n in zip("dgsb", ts):
            on[n].append((i, role))
    col = {n: (n.split(".")[0], n.split(".")[-1] if "." in n else "") for n in nodes}
    classes = len(set(col.values()))
    for _ in range(len(nodes)):
        sig = {n: (col[n], sorted(on[n]), sorted((kind, v, col[m]) for m, kind, v in near[n])) for n in nodes}
        rank = {t: i for i, t in enumerate(sorted(set(map(repr, sig.values()))))}
        col = {n: (col[n][0], col[n][1], rank[repr(sig[n])]) for n in nodes}
        if len(set(col.values())) == classes:
            break
        classes = len(set(col.values()))
    name, count = {}, {}
    for n in sorted(nodes, key=lambda n: (col[n], n)):
        net = n.split(".")[0]
        if "." not in n:
            name[n] = n
        else:
            count[net] = count.get(net, 0) + 1
            name[n] = f"{net}.s{count[net]}.{n.split('.')[-1]}"
    return name


_SIDES = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


def _swap_sides(params: list) -> list:
    """A MOSFET's parameters with drain and source exchanged (as <-> ad, ps <-> pd)."""
    val = dict(p.split("=", 1) for p in params if "=" in p)
    return [f"{p.split('=')[0]}={val.get(_SIDES.get(p.split('=')[0]), val[p.split('=')[0]])}"
            if "=" in p else p for p in params]


def _canonical_order(ports: list, devs: list, caps: dict) -> tuple:
    """([(device index, drain and source exchanged)] in canonical order (drain and source in
    class order), {node: canonical name}): devs [(name, [d, g, s, b], params)], caps
    {(a, b): F}; the names follow the order, never kpex's numbers."""
    col, dc = _refine(ports, devs, caps)
    canon = {p: p for p in ports}
    order = []
    for k in sorted(range(len(devs)), key=lambda k: (dc[k], k)):
        _, ns, params = devs[k]
        val = dict(p.split("=", 1) for p in params if "=" in p)

        def side(n, a_, p_):     # drain first by: class, then area / perimeter, then name so far
            return (col[n], float(val.get(a_, 0)), float(val.get(p_, 0)), canon.get(n, "~"))
        swap = side(ns[2], "as", "ps") < side(ns[0], "ad", "pd")
        order.append((k, swap))
        for n in ([ns[2], ns[1], ns[0], ns[3]] if swap else ns):
            canon.setdefault(n, f"n{len(canon) - len(ports)}")
    rest = sorted({n for ab in caps for n in ab if n not in canon},
                  key=lambda n: (col[n], sorted((canon.get(b if a == n else a, "~"), f"{v:.6g}")
                                                for (a, b), v in caps.items() if n in (a, b))))
    for n in rest:
        canon[n] = f"n{len(canon) - len(ports)}"
    return order, canon


def _canonical_devices(ports: list, devs: list, caps: dict) -> tuple:
    """Devices in canonical order (renamed XM1..; drain and source in class order, their
    area / perimeter parameters with them) and {node: canonical name}."""
    order, canon = _canonical_order(ports, devs, caps)
    out = []
    for i, (k, swap) in enumerate(order, 1):
        _, ns, params = devs[k]
        if swap:
            ns, params = [ns[2], ns[1], ns[0], ns[3]], _swap_sides(params)
        out.append((f"XM{i}", ns, params))
    return out, canon


def lumped_path(name: str, out_dir: Path) -> Path:
    """Where extract() puts the lumped copy of a cell's extracted netlist."""
    return Path(out_dir) / "pex" / "lumped" / f"{name}.spice"


def info(name: str, out_dir: Path) -> dict:
    f = Path(out_dir) / "pex" / f"{name}.json"
    if not f.exists():
        raise PexError(f"{name}: {f} is missing (run extract first)")
    return json.loads(f.read_text())


def step(name: str, out_dir: Path, res: dict) -> dict:
    """The build's cell step after sign-off: extract the cell (the benches and the
    characterisation run on its netlist)."""
    t0 = time.time()
    try:
        extract(name, out_dir)
    except PexError as e:
        return {"errors": [str(e)]}
    return {"pex_seconds": round(time.time() - t0, 1),
            "pex": {k: v for k, v in info(name, out_dir).items()
                    if k in ("devices", "capacitors", "resistors", "total_cap_fF")},
            "errors": []}
