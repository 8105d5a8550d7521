import os
from pathlib import Path

from ldmeas import MeasureError
from ldmeas.spice import logical_lines, subckt_instances, subckt_ports

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "ledge_drive.spice"
COIL = ROOT / "spice" / "ld_coil.spice"
SCHEMATICS = ROOT / "build" / "netlist"
CORE = "ld_core"


def required_file(variable):
    value = os.environ.get(variable)
    if not value:
        raise MeasureError(f"${variable} is not set")
    path = Path(value)
    if not path.exists():
        raise MeasureError(f"${variable}: {path}: no such file or folder")
    return path


def top_text():
    if not TOP.is_file():
        raise MeasureError(f"{TOP}: no such file")
    return TOP.read_text()


def core_cells(top):
    """The subcircuits that ld_core instantiates."""
    return sorted({model for _, model in subckt_instances(top, CORE)})


def library_includes(netlist, top, schematics=None):
    """What ld_core takes from outside the netlist: the coil model, the kit's standard cells, and the schematic of every
    block that the netlist does not define. A drawn block's own configuration gives only that block, extracted, so the
    rest of the core comes from build/netlist as its environment."""
    schematics = SCHEMATICS if schematics is None else Path(schematics)
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    libraries = {"ld_coil": COIL, "sg13g2_buf_2": stdcells}
    defined, includes = subckt_ports(logical_lines(netlist)), []
    # The matches take ld_coil, one level down.
    for cell in [*core_cells(top), "ld_coil"]:
        if cell in defined:
            continue
        library = libraries.get(cell, schematics / f"{cell}.spice")
        if not library.is_file():
            raise MeasureError(f"{library}: no such file")
        includes.append(f".include {library}")
    return includes


def show(name, value):
    print(f"{name} = {value:.9g}")
