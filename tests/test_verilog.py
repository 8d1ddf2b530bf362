"""The committed Verilog models and library CDL (views/), and the expression reader."""
import itertools
import re
import shutil

import pytest

from conftest import ROOT
from rukeep import expr, jobs, library, verilog

VIEWS = ROOT / "views"


def test_committed_views_equal_regenerated():
    # the build rewrites views/, so compare what git holds (HEAD) with freshly generated text
    diffs = verilog.differences(committed=verilog.committed_texts())
    assert not diffs, "\n".join(diffs)


def test_a_modified_view_is_caught(work):
    for f in ("rukeep.v", "rukeep.cdl"):
        shutil.copy(VIEWS / f, work / f)
    assert not verilog.differences(views=work)
    v = (work / "rukeep.v").read_text()
    (work / "rukeep.v").write_text(v.replace("assign Y = ~A;", "assign Y = A;", 1))
    assert any("rukeep.v differs" in d for d in verilog.differences(views=work))
    shutil.copy(VIEWS / "rukeep.v", work / "rukeep.v")
    c = (work / "rukeep.cdl").read_text()
    (work / "rukeep.cdl").write_text(c.replace("w=0.6u", "w=0.7u", 1))
    assert any("rukeep.cdl differs" in d for d in verilog.differences(views=work))
    # and a view that git does not hold
    assert any("missing" in d for d in verilog.differences(committed={"rukeep.v": None, "rukeep.cdl": c}))


def test_every_cell_has_a_model_and_a_cdl():
    v = (VIEWS / "rukeep.v").read_text()
    c = (VIEWS / "rukeep.cdl").read_text()
    names = library.cell_names()
    assert sorted(re.findall(r"^module (\w+)", v, re.M)) == names
    assert sorted(re.findall(r"^\.subckt (\w+)", c, re.M | re.I)) == names
    assert not re.search(r"^X", c, re.M), "CDL must hold M devices for KLayout LVS"


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_icarus_compiles_the_views(work, defines):
    p = jobs.run(["iverilog", "-g2012", *defines, "-o", str(work / "a.vvp"), str(VIEWS / "rukeep.v")],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    # the power pins appear only with USE_POWER_PINS: elaborate a cell with them connected
    tb = work / "tb.v"
    tb.write_text("module tb; wire y; reg a = 0; supply1 vdd; supply0 vss;\n"
                  + ("rk_inv_1 u (.VDD(vdd), .VSS(vss), .A(a), .Y(y));\n" if defines else "rk_inv_1 u (.A(a), .Y(y));\n")
                  + "initial begin #1 if (y !== 1'b1) $display(\"FAIL\"); else $display(\"PASS\"); end endmodule\n")
    p = jobs.run(["iverilog", "-g2012", *defines, "-o", str(work / "b.vvp"), str(VIEWS / "rukeep.v"), str(tb)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    r = jobs.run(["vvp", "-n", str(work / "b.vvp")], capture_output=True, text=True)
    assert "PASS" in r.stdout


def test_icarus_rejects_a_broken_copy(work):
    bad = work / "bad.v"
    bad.write_text((VIEWS / "rukeep.v").read_text().replace("endmodule", "endmodul", 1))
    p = jobs.run(["iverilog", "-o", str(work / "a.vvp"), str(bad)], capture_output=True, text=True)
    assert p.returncode != 0


@pytest.mark.parametrize("text,verilog_text,table", [
    ("!A", "~A", {(0,): 1, (1,): 0}),
    ("A B + C", "((A & B) | C)", None),
    ("A ^ B & C", "((A ^ B) & C)", None),          # Liberty: ^ binds tighter than &
    ("A & B ^ C", "(A & (B ^ C))", None),
    ("A | B & C", "(A | (B & C))", None),
    ("!(A1&A2|B1)", "~((A1 & A2) | B1)", None),
    ("A'", "~A", None),
    ("(S & A1) | (!S & A0)", "((S & A1) | (~S & A0))", None),
    ("1", "1'b1", None),
])
def test_liberty_expressions(text, verilog_text, table):
    """rukeep.expr reads the expression and writes its Verilog; the two- and three-valued
    evaluations agree on every assignment."""
    t = expr.parse_function(text)
    assert expr.to_verilog(t) == verilog_text
    names = expr.variables(t)
    for bits in itertools.product((0, 1), repeat=len(names)):
        env = dict(zip(names, bits))
        assert expr.evaluate_x(t, env) == int(expr.evaluate(t, env))
        if table:
            assert expr.evaluate_x(t, env) == table[bits]
    if names:      # an unknown input gives an unknown output unless the others decide
        assert expr.evaluate_x(t, {}) is None


def test_bad_function_is_named():
    pins = [("A", "I"), ("Y", "O"), ("VDD", "B"), ("VSS", "B")]
    with pytest.raises(verilog.ModelError, match="rk_x: .*B, not input pins"):
        verilog.module_text("rk_x", {"kind": "comb", "function": {"Y": "A & B"}}, pins)
    with pytest.raises(verilog.ModelError, match="rk_x: output Y has no"):
        verilog.module_text("rk_x", {"kind": "comb", "function": {}}, pins)
    for text, cause in (("A &", "unexpected end"), ("", "empty expression"), ("(A", "missing \\)"),
                        ("A ~ B", "unexpected '~'"), ("A )", "unexpected '\\)'")):
        with pytest.raises(verilog.ModelError, match=f"rk_x: \\[function\\] Y: cannot read .*: {cause}"):
            verilog.module_text("rk_x", {"kind": "comb", "function": {"Y": text}}, pins)
    with pytest.raises(verilog.ModelError, match="rk_x: \\[function\\] Y: 1 is not a string"):
        verilog.module_text("rk_x", {"kind": "comb", "function": {"Y": 1}}, pins)
    with pytest.raises(verilog.ModelError, match="rk_x: kind latch needs"):
        verilog.module_text("rk_x", {"kind": "latch", "function": {"Y": "IQ"}}, pins)


# --------------------------------------------------------------------------- specify vs Liberty
def specify_faults(v_text: str, lib_text: str) -> list:
    """Every Liberty timing group of a cell has its counterpart in the cell's Verilog
    specify block (so SDF from STA can annotate it): a path for delay arcs, $setuphold
    for setup / hold, $recrem for recovery / removal, $width for min_pulse_width."""
    from rukeep import liberty
    lib = liberty.parse_liberty(lib_text)
    mods = {m.group(1): m.group(0) for m in re.finditer(r"^module (\w+) \(.*?^endmodule", v_text, re.M | re.S)}
    faults = []
    for cell in lib.sub("cell"):
        n = cell.args[0]
        spec = re.search(r"specify(.*?)endspecify", mods.get(n, ""), re.S)
        spec = spec.group(1) if spec else ""
        for pin in cell.sub("pin"):
            p = pin.args[0]
            for lvl, edge in (("high", "posedge"), ("low", "negedge")):
                if f"min_pulse_width_{lvl}" in pin.attrs and not re.search(rf"\$width\({edge} {p},", spec):
                    faults.append(f"{n}: min_pulse_width_{lvl} of {p} has no $width({edge} {p}, ...)")
            for tg in pin.sub("timing"):
                rel, tt = tg.attrs["related_pin"].strip('"'), tg.attrs.get("timing_type", "combinational")
                if tt.startswith(("setup_", "hold_")):
                    ok = re.search(rf"\$setuphold\((?:posedge|negedge) {rel}, {p},", spec)
                elif tt.startswith(("recovery_", "removal_")):
                    ok = re.search(rf"\$recrem\((?:posedge|negedge) {p}, (?:posedge|negedge) {rel},", spec)
                else:
                    ok = re.search(rf"\((?:posedge |negedge )?{rel} => \(?{p}\b", spec)
                if not ok:
                    faults.append(f"{n}: Liberty {tt} {rel} -> {p} has no counterpart in the specify block")
    return faults


def test_specify_blocks_match_the_liberty():
    from rukeep import corners, liberty
    v = (VIEWS / "rukeep.v").read_text()
    for c in corners.SIGNOFF.values():
        assert specify_faults(v, liberty.lib_path(c, VIEWS).read_text()) == [], c.name


def test_specify_check_catches_missing_checks():
    from rukeep import corners, liberty
    v = (VIEWS / "rukeep.v").read_text()
    lib = liberty.lib_path(corners.SIGNOFF["typ"], VIEWS).read_text()
    bad = re.sub(r"\n\s*\$width\(negedge RESET_B, 0\);", "", v)
    bad = bad.replace("(A => Y) = (0, 0);", "", 1)
    faults = specify_faults(bad, lib)
    assert any("min_pulse_width_low of RESET_B" in f for f in faults), faults
    assert any("combinational A -> Y" in f for f in faults), faults


def _ports_toml(work, name, ports):
    """A copy of cells/<name>/cell.toml under work/cells whose `ports` line is `ports`."""
    d = work / "cells" / name
    d.mkdir(parents=True)
    text = (library.CELLS_DIR / name / "cell.toml").read_text()
    line = "ports = [" + ", ".join(f'"{q}"' for q in library.ports(name)) + "]"
    assert line in text
    (d / "cell.toml").write_text(text.replace(line, "ports = [" + ", ".join(f'"{q}"' for q in ports) + "]"))
    return work / "cells"


def test_model_ports_follow_cell_toml(work):
    """The module's port list is cell.toml's order (what LVS holds the subcircuit line to), each
    port with the schematic's direction."""
    cells = _ports_toml(work, "rk_nand2_1", ["B", "A", "Y", "VDD", "VSS"])
    assert verilog.cell_pins("rk_nand2_1", cells_dir=cells) == [("B", "I"), ("A", "I"), ("Y", "O"),
                                                                ("VDD", "B"), ("VSS", "B")]
    assert [q for q, _ in verilog.cell_pins("rk_nand2_1")] == ["A", "B", "Y", "VDD", "VSS"]


@pytest.mark.parametrize("ports", [["A", "B", "C", "Y", "VDD", "VSS"], ["A", "Y", "VDD", "VSS"]])
def test_model_refuses_ports_the_schematic_lacks(work, ports):
    """A port in cell.toml that the schematic lacks, or the reverse: the model is refused, naming
    the cell and both lists."""
    cells = _ports_toml(work, "rk_nand2_1", ports)
    with pytest.raises(verilog.ModelError, match=r"rk_nand2_1: the schematic's ports A B Y VDD VSS are not "
                                                 r"cell.toml's ports " + " ".join(ports)):
        verilog.cell_pins("rk_nand2_1", cells_dir=cells)
