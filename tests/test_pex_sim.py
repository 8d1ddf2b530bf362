"""Extraction (rukeep.pex) and the functional check of extracted cells (rukeep.benches.simulate).

The build ran both for every cell; these tests check its results and that the
check catches damage: an inner node cut in an extracted netlist, two inputs of
an asymmetric cell swapped, a wrong Verilog function, a leaking or cut
tap/fill, a port missing from the layout.
"""
import itertools
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from rukeep import expr, library, pex, verilog
from rukeep.benches import simulate

BUILD = ROOT / "build"


def built(results, kinds=None):
    """Cells the build extracted (their sign-off passed), optionally of some kinds."""
    out = []
    for n, r in sorted(results["cells"].items()):
        if not (BUILD / "cells" / n / "pex" / f"{n}.spice").exists():
            continue
        if kinds is not None and library.cell_info(n)["kind"] not in kinds:
            continue
        out.append(n)
    return out


def _si(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([unp]?)", v)
    return float(m.group(1)) * {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12}[m.group(2)]


def width_by_model(text: str) -> dict:
    """Total W (um, rounded to 1 nm) per (model, L): fingers in the layout add up to the schematic's W."""
    out = {}
    for ln in text.splitlines():
        m = re.match(r"^X\S*\s.*?(sg13_hv_[np]mos)\s(.*)$", ln)
        if m:
            par = dict(kv.split("=", 1) for kv in m.group(2).split() if "=" in kv)
            key = (m.group(1), round(_si(par["l"]) * 1e6, 3))
            out[key] = round(out.get(key, 0) + _si(par["w"]) * 1e6 * float(par.get("m", 1)), 3)
    return out


def case_cell(name: str, work: Path) -> tuple:
    """A test-case cell from tests/cases/<name>/: (its out dir, netlist) in a scratch build folder."""
    d = work / "cells" / name
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / name / f"{name}.spice", d / f"{name}.spice")
    return d, d / f"{name}.spice"


def run_case(name, work, corner="typ", netlist=None, model=None):
    d, nl = case_cell(name, work)
    return simulate.check(name, d, corner, netlist=netlist or nl, model=model, work=work / "sim" / corner,
                          cells_dir=CASES, build=work)


# --- the build's results --------------------------------------------------

def test_every_signed_off_cell_was_extracted_and_simulated(results):
    missing, failed = [], []
    for n, r in sorted(results["cells"].items()):
        if not r.get("lvs_match") or r.get("drc_errors"):
            continue      # sign-off failed: test_signoff reports it
        if set(r.get("sim", {})) != set(simulate.CORNERS):
            missing.append(f"{n}: {r['errors']}")
            continue
        failed += [f"{n} {c}: {s['failures']} failure(s)" for c, s in r["sim"].items() if s["failures"]]
    assert not missing, "no extraction/simulation result for:\n" + "\n".join(missing)
    assert not failed, "\n".join(failed + [e for n, r in results["cells"].items() for e in r["errors"]])


def test_extracted_netlist_contract(results):
    cells = built(results)
    assert cells, "no extracted cell in build/"
    for n in cells:
        text = (BUILD / "cells" / n / "pex" / f"{n}.spice").read_text()
        sch = (BUILD / "cells" / n / f"{n}.spice").read_text()
        assert pex.schematic_ports(text, n)[0] == pex.schematic_ports(sch, n)[0], n
        devs = re.findall(r"^(\S+) .* (sg13_\w+) ", text, re.M)
        assert all(d.startswith("X") and m in pex.MODELS for d, m in devs), n
        assert width_by_model(text) == width_by_model(sch), n
        assert "Date" not in text and "sub!" not in text, n


def test_extraction_is_reproducible(work):
    name = "rk_inv_1"
    src = BUILD / "cells" / name
    if not (src / "pex" / f"{name}.spice").exists():
        pytest.fail("rk_inv_1 was not extracted")
    d = work / name
    d.mkdir()
    for f in (f"{name}.gds", f"{name}.spice"):
        shutil.copy(src / f, d / f)
    again = pex.extract(name, d)
    assert again.read_bytes() == (src / "pex" / f"{name}.spice").read_bytes()


def _kpex_output(name: str) -> tuple:
    """(kpex's netlist as parsed, its nets' layers) of the build's extraction of a cell."""
    run = BUILD / "cells" / name / "pex" / "kpex"
    nets, dbs = sorted(run.glob("*/*_k25d_pex_netlist.spice")), sorted(run.glob(f"*/{name}.lvsdb.gz"))
    if not nets or not dbs:
        pytest.fail(f"{name}: no kpex run in {run}")
    return pex.parse_kpex(nets[0].read_text(), name), pex.net_layers(dbs[0], name)


def _another_run(kp: dict, layers: dict, seed: int) -> tuple:
    """kp and layers as another kpex run writes them (rk_add2_cnear: in every run): the inner
    nets ($N) renumbered, every net's pieces ($k, Pk) renumbered, the devices and the R and C
    elements in another order, one device's drain and source swapped."""
    rnd = random.Random(seed)
    split = pex.split_node
    nets = sorted({split(n)[0] for d in kp["devices"] for n in d[1]}
                  | {split(n)[0] for e in kp["caps"] + kp["res"] for n in e[:2]})
    inner = [n for n in nets if re.fullmatch(r"\$\d+", n)]
    new = dict(zip(inner, (f"${k}" for k in rnd.sample(range(1000, 1000 + len(inner)), len(inner)))))
    devices, caps, res = list(kp["devices"]), list(kp["caps"]), list(kp["res"])
    for x in (devices, caps, res):
        rnd.shuffle(x)
    pieces = {}

    def node(n):
        net, sfx = split(n)
        if sfx:
            kind, num, layer = re.fullmatch(r"([P$])(\d+)\.(.+)", sfx).groups()
            sfx = f"{kind}{pieces.setdefault((net, kind, num), len(pieces))}.{layer}"
        return "\\" * net.startswith("$") + new.get(net, net) + ("." + sfx if sfx else "")
    devices = [(d, [node(t) for t in ts], m, ps) for d, ts, m, ps in devices]
    d, ts, m, ps = devices[0]
    sw = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
    val = dict(p.split("=", 1) for p in ps if "=" in p)
    devices[0] = (d, [ts[2], ts[1], ts[0], ts[3]], m, [f"{k}={val[sw.get(k, k)]}" for k in val])
    return ({"ports": kp["ports"], "devices": devices, "caps": [(node(a), node(b), v) for a, b, v in caps],
             "res": [(node(a), node(b), v) for a, b, v in res]}, {new.get(n, n): v for n, v in layers.items()})


@pytest.mark.parametrize("name", ["rk_add2_cnear", "rk_dfrbp_1", "rk_mux2_1"])
def test_extracted_netlist_ignores_kpex_numbers(work, name):
    """klayout-pex numbers the nets and their pieces and orders the devices and elements of a
    cell differently from run to run (rk_add2_cnear: in every one of four runs).  The
    extracted netlist is then the same bytes, and so is what is made from it with the
    wires merged, the lumped netlist (characterisation) and the independent check's DC
    netlist; a real change (one device 10 nm wider, one capacitor doubled) is not."""
    from rukeep.crosscheck.cells import merge_wires
    kp, layers = _kpex_output(name)
    sch = (BUILD / "cells" / name / f"{name}.spice").read_text()
    ports, info = pex.schematic_ports(sch, name)

    def made(kp, layers, tag):
        text, _ = pex.normalise(name, kp, ports, info, layers)
        f = work / tag / f"{name}.spice"
        f.parent.mkdir()
        f.write_text(text)
        lumped = pex.lumped(f, work / tag / "lumped.spice").read_text()
        return text, lumped, merge_wires(text, name)[0]

    def nets_only(text):          # every element with its nodes cut to their nets
        return sorted(" ".join([t[0][0]] + [n.split(".")[0] for n in t[1:3]] + t[3:])
                      for t in (l.split() for l in text.splitlines()) if t and t[0][0] in "CR")

    a = made(kp, layers, "a")
    for seed in (1, 2):
        other, other_layers = _another_run(kp, layers, seed)
        assert all(other[k] != kp[k] for k in ("devices", "caps", "res")), "nothing renumbered: nothing tried"
        b = made(other, other_layers, f"b{seed}")
        assert [l for l in b[0].splitlines() if l.startswith("XM")] == \
               [l for l in a[0].splitlines() if l.startswith("XM")], f"{name}: devices named or ordered by kpex"
        assert nets_only(b[0]) == nets_only(a[0]), f"{name}: inner nets named by kpex"
        assert b[0] == a[0], f"{name}: pieces of nets named by kpex"
        assert b[1] == a[1], f"{name}: the lumped netlist changed with kpex's numbers"
        assert b[2] == a[2], f"{name}: the check's merged netlist changed with kpex's numbers"
    d, ts, m, ps = kp["devices"][0]
    wider = [p if not p.startswith("w=") else f"w={float(p[2:]) + 1e-8:g}" for p in ps]
    c = made({**kp, "devices": [(d, ts, m, wider)] + kp["devices"][1:]}, layers, "wider")
    assert [l for l in c[0].splitlines() if l.startswith("XM")] != \
           [l for l in a[0].splitlines() if l.startswith("XM")]
    (x, y, v), *rest = kp["caps"]
    c = made({**kp, "caps": [(x, y, f"{float(v.rstrip('f')) * 2:g}f")] + rest}, layers, "cap")
    assert c[1] != a[1] and c[2] != a[2]


@pytest.mark.parametrize("name", ["rk_add2_cfar", "rk_dfrbp_1"])
def test_lumped_netlist_ignores_kpex_net_numbers(work, name):
    """klayout-pex numbers the inner nets and orders the devices of a cell differently
    from run to run; the lumped netlist (every characterisation run, the adder bench)
    must not change with them: the same extraction with its inner nets renumbered, its
    devices reordered and one device's drain and source swapped gives the same bytes,
    and a real change (one capacitor doubled) does not."""
    src = BUILD / "cells" / name / "pex" / f"{name}.spice"
    if not src.exists():
        pytest.fail(f"{name} was not extracted")
    text = src.read_text()
    nums = sorted({int(m) for m in re.findall(r"\bn(\d+)\b", text)})
    assert len(nums) > 3
    shuffled = dict(zip(nums, random.Random(1).sample(nums, len(nums))))
    renum = re.sub(r"\bn(\d+)\b", lambda m: f"n{shuffled[int(m.group(1))] + 1000}", text)
    # ... and lists its devices in another order, one with drain and source swapped
    lines = renum.splitlines()
    at = [k for k, l in enumerate(lines) if l.startswith("X")]
    devs = [lines[k] for k in at]
    random.Random(2).shuffle(devs)
    f = devs[0].split()
    f[1], f[3] = f[3], f[1]
    ps = dict(p.split("=", 1) for p in f[6:])
    sw = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
    devs[0] = " ".join(f[:6] + [f"{k}={ps[sw.get(k, k)]}" for k in ps])
    for k, l in zip(at, devs):
        lines[k] = l
    renum = "\n".join(lines) + "\n"
    (work / "a").mkdir()
    (work / "b").mkdir()
    (work / "a" / f"{name}.spice").write_text(text)
    (work / "b" / f"{name}.spice").write_text(renum)
    a = pex.lumped(work / "a" / f"{name}.spice", work / "a" / "lumped.spice")
    b = pex.lumped(work / "b" / f"{name}.spice", work / "b" / "lumped.spice")
    assert renum != text and a.read_bytes() == b.read_bytes()
    (work / "c").mkdir()
    m = re.search(r"^(C\S+ \S+ \S+ )(\S+?)f?$", text, re.M)
    bigger = text[:m.start(2)] + f"{float(m.group(2)) * 2:g}" + text[m.end(2):]
    (work / "c" / f"{name}.spice").write_text(bigger)
    c = pex.lumped(work / "c" / f"{name}.spice", work / "c" / "lumped.spice")
    assert c.read_bytes() != a.read_bytes()


# --- damage the check must catch ----------------------------------------

def gate_nets(text: str, inner: list) -> list:
    """Inner nets that drive a transistor gate (logic nodes; a series node of a stack
    may have a parallel twin in a drive-2 cell, so cutting it is no logic fault)."""
    gates = {ln.split()[2].split(".")[0] for ln in text.splitlines() if ln.startswith("X")}
    return [n for n in inner if n in gates]


def cut_inner_node(text: str, net: str) -> str:
    """Cut inner net `net` from the gates it drives: they move to a new, floating net."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        t = ln.split()
        if ln.startswith("X") and (t[2] == net or t[2].startswith(net + ".")):
            t[2] = "cut_" + net
            lines[i] = " ".join(t)
    return "\n".join(lines) + "\n"


def test_inner_node_cut_fails(results, work):
    cells = []
    for n in built(results, ("comb", "latch", "ff")):
        out = BUILD / "cells" / n
        text = (out / "pex" / f"{n}.spice").read_text()
        for net in gate_nets(text, pex.info(n, out)["inner_nets"]):
            cells.append(n)
            bad = work / f"{n}_{net}_cut.spice"
            bad.write_text(cut_inner_node(text, net))
            assert bad.read_text() != text
            r = simulate.check(n, out, "typ", netlist=bad, work=work / f"{n}_{net}")
            assert r["errors"], f"{n}: gates on inner net {net} cut, yet the check passed"
            assert all(e.startswith(n) for e in r["errors"])
    assert "rk_buf_1" in cells, "rk_buf_1's inner node was not tried"


def swap_ports(text: str, name: str, a: str, b: str) -> str:
    """Swap the wiring of inputs a and b inside the subckt (its port line unchanged):
    every node a, a.* becomes b, b.* and the other way round."""
    def node(tok):
        net, dot, rest = tok.partition(".")
        return (b if net == a else a if net == b else net) + dot + rest
    out = []
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0][0].upper() in "XCRM":
            ln = " ".join([t[0]] + [node(x) for x in t[1:]])
        out.append(ln)
    return "\n".join(out) + "\n"


def asymmetric_pairs(beh: dict) -> list:
    """Input pairs whose exchange changes some output function."""
    ins = beh["inputs"]
    pairs = []
    for a, b in itertools.combinations(ins, 2):
        for bits in itertools.product((0, 1), repeat=len(ins)):
            env = dict(zip(ins, bits))
            sw = dict(env, **{a: env[b], b: env[a]})
            if any(verilog.evaluate(t, env) != verilog.evaluate(t, sw) for t in beh["outputs"].values()):
                pairs.append((a, b))
                break
    return pairs


def test_case_cells_pass(work):
    for n in ("rk_case_anb", "rk_case_dlatch"):
        for corner in simulate.CORNERS:
            r = run_case(n, work / n, corner)
            assert not r["errors"], r["errors"]
            assert r["compared"] >= 4


def test_swapped_inputs_of_asymmetric_cell_fail(results, work):
    # the test case Y = A & !B, always present
    d, nl = case_cell("rk_case_anb", work / "anb")
    bad = work / "anb_swapped.spice"
    bad.write_text(swap_ports(nl.read_text(), "rk_case_anb", "A", "B"))
    r = run_case("rk_case_anb", work / "anb", netlist=bad)
    assert any("rk_case_anb: typ" in e for e in r["errors"]), r
    # and every built cell with an asymmetric function, on its extracted netlist
    for n in built(results, ("comb", "latch", "ff")):
        out = BUILD / "cells" / n
        beh = verilog.behaviour(n, library.cell_info(n), verilog.cell_pins(n))
        if beh["state"] is not None:
            continue
        for a, b in asymmetric_pairs(beh):
            bad = work / f"{n}_{a}_{b}.spice"
            bad.write_text(swap_ports((out / "pex" / f"{n}.spice").read_text(), n, a, b))
            r = simulate.check(n, out, "typ", netlist=bad, work=work / f"{n}_{a}_{b}")
            assert r["errors"], f"{n}: inputs {a} and {b} swapped, yet the check passed"


def test_swapped_latch_inputs_fail(work):
    d, nl = case_cell("rk_case_dlatch", work / "lat")
    bad = work / "lat_swapped.spice"
    bad.write_text(swap_ports(nl.read_text(), "rk_case_dlatch", "D", "E"))
    r = run_case("rk_case_dlatch", work / "lat", netlist=bad)
    assert r["errors"]


def test_wrong_verilog_function_fails(results, work):
    n = "rk_inv_1"
    out = BUILD / "cells" / n
    if not (out / "pex" / f"{n}.spice").exists():
        pytest.fail("rk_inv_1 was not extracted")
    good = verilog.cell_model(n)
    assert not simulate.check(n, out, "typ", model=good, work=work / "good")["errors"]
    bad = good.replace("assign Y = ~A;", "assign Y = A;")
    assert bad != good
    r = simulate.check(n, out, "typ", model=bad, work=work / "bad")
    assert r["errors"] and "Verilog model Y=" in r["errors"][0]
    # a wrong function in a latch model too
    good = verilog.module_text("rk_case_dlatch", library.cell_info("rk_case_dlatch", CASES),
                               [("D", "I"), ("E", "I"), ("Q", "O"), ("VDD", "B"), ("VSS", "B")])
    bad = good.replace("IQ = D;", "IQ = ~D;")
    assert bad != good
    assert run_case("rk_case_dlatch", work / "lat", model=bad)["errors"]


def test_tap_fill_dc_test(results, work):
    cells = built(results, ("tap", "fill"))
    assert cells
    n = cells[0]
    out = BUILD / "cells" / n
    nl = (out / "pex" / f"{n}.spice").read_text()
    r = simulate.dc_test(n, out / "pex" / f"{n}.spice", ["VDD", "VSS"], "typ", work / "ok", [])
    assert not r["errors"] and r["supply_current_A"] < simulate.DC_LIMIT_A
    leaky = work / f"{n}_leak.spice"
    leaky.write_text(nl.replace(".ends", "Rleak VDD VSS 1meg\n.ends"))
    r = simulate.dc_test(n, leaky, ["VDD", "VSS"], "typ", work / "leak", [])
    assert r["errors"] and "supply current" in r["errors"][0]
    r = simulate.dc_test(n, out / "pex" / f"{n}.spice", ["VDD", "VSS"], "typ", work / "cut", ["i3"])
    assert r["errors"] and "i3" in r["errors"][0]


def kpex_text(name: str) -> str:
    f = sorted((BUILD / "cells" / name / "pex" / "kpex").glob("*/*_k25d_pex_netlist.spice"))
    if not f:
        pytest.fail(f"no kpex output for {name}")
    return f[0].read_text()


def test_port_missing_in_layout_is_named():
    n = "rk_buf_1"
    text = kpex_text(n)
    kp = pex.parse_kpex(text, n)
    ports = ["A", "Y", "VDD", "VSS"]
    wells = {w: {"nwell_drw"} for w in pex.info(n, BUILD / "cells" / n)["well_nets"]}
    spice, info = pex.normalise(n, kp, ports, "", wells)
    assert f".subckt {n} A Y VDD VSS" in spice
    # the label of A lost: kpex then names the net $99
    dam = re.sub(r"(?<![\w$])A(?=[\s.])", r"\\$99", text)
    assert dam != text
    with pytest.raises(pex.PexError, match=r"rk_buf_1: port\(s\) A "):
        pex.normalise(n, pex.parse_kpex(dam, n), ports, "", wells)
    # a label the schematic does not have
    with pytest.raises(pex.PexError, match="rk_buf_1: layout label"):
        pex.normalise(n, kp, ["A", "VDD", "VSS"], "", wells)


# --- the sequence generator for sequential cells -------------------------

@pytest.mark.parametrize("kind,spec,funcs", [
    ("ff", {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}, {"Q": "IQ", "Q_N": "IQN"}),
    ("latch", {"enable": "!CLK", "data_in": "GATE"}, {"GCLK": "CLK & IQ"}),
    ("latch", {"enable": "G", "data_in": "D", "clear": "!R"}, {"Q": "IQ"}),
])
def test_walk_covers_every_transition_and_agrees_with_the_model(kind, spec, funcs, work):
    ins = sorted({v for e in spec.values() for v in expr.support(expr.parse_function(e))})
    outs = list(funcs)
    pins = [(p, "I") for p in ins] + [(p, "O") for p in outs] + [("VDD", "B"), ("VSS", "B")]
    info = {"kind": kind, "kit": "", "function": funcs, kind: spec}
    beh = verilog.behaviour("t_seq", info, pins)
    vecs, note = simulate.vectors("t_seq", beh)
    st = beh["state"]
    # replay in Python: every (input vector, stored bit, changed input) is taken
    q, seen, prev = None, set(), None
    for v in vecs:
        q2 = simulate.next_state(st, prev, v, q)
        if prev is not None and q is not None:
            changed = [p for p in ins if prev[p] != v[p]]
            assert len(changed) == 1
            seen.add((tuple(prev.values()), q, changed[0]))
        q, prev = q2, v
    reach = {k[:2] for k in seen}
    assert len(seen) == len(reach) * len(ins)
    assert {s[1] for s in reach} == {0, 1}
    # the Verilog model gives what the Python semantics say
    got = simulate.run_icarus("t_seq", verilog.module_text("t_seq", info, pins), ins, outs, vecs, work)
    q, prev = None, None
    for v, g in zip(vecs, got):
        q = simulate.next_state(st, prev, v, q)
        prev = v
        for o in outs:
            want = verilog.evaluate(beh["outputs"][o], dict(v, IQ=q, IQN=None if q is None else 1 - q))
            if want is not None:
                assert g[o] == str(want), (v, o, g)
