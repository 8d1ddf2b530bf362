"""The process kit: where ihp-sg13g2 lies and the files of it that rukeep uses (one place).

PDK_ROOT comes from the environment (default /opt/pdk); every module takes the kit's paths
from here.
"""
from __future__ import annotations

import os
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = "ihp-sg13g2"
KIT = Path(PDK_ROOT) / PDK
NGSPICE = KIT / "libs.tech" / "ngspice"          # models, .spiceinit
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"
STDCELL_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"
STDCELL_LIB = STDCELL / "lib"
STDCELL_LEF = STDCELL / "lef" / "sg13g2_stdcell.lef"
STDCELL_GDS = STDCELL / "gds" / "sg13g2_stdcell.gds"
RUN_DRC = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
RUN_LVS = KIT / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
XSCHEMRC = KIT / "libs.tech" / "xschem" / "xschemrc"
OPENRCX = KIT / "libs.tech" / "librelane" / "openrcx"   # OpenRCX rules, one file per RC corner
# the Python that runs the kit's run_drc.py / run_lvs.py (the machine's, with klayout and pandas)
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def stdcell_lib(liberty: str) -> Path:
    """The kit's standard-cell Liberty file of a Liberty library name (corners.KIT's `liberty`)."""
    return STDCELL_LIB / f"{liberty}.lib"


def rcx_rules(rc: str) -> Path:
    """The kit's OpenRCX rules of an RC corner (nom, min, max: the spec's `rc` of a corner)."""
    return OPENRCX / f"ihp-sg13g2.{rc}.magic.rules"


def env(**extra) -> dict:
    """The environment of a kit tool run (xschem, ngspice, klayout-pex): PDK_ROOT and PDK set."""
    return dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=PDK, **extra)
