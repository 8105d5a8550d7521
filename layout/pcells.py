import sys
from pathlib import Path

import klayout.db as db

# Usage: klayout -b -r layout/pcells.py -rd out=FOLDER -rd cells="NAME:DEVICE:KEY=VALUE,... NAME:..."
# Each NAME becomes FOLDER/NAME.gds holding one device of IHP's SG13_dev library, so Magic can read it
# after 'gds readonly true'. PCells run one at a time here, since several at once draw broken devices.

KIT = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
for folder in (KIT, KIT / "pycell4klayout-api/source/python"):
    sys.path.insert(0, str(folder))

import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def parse(spec):
    name, device, *rest = spec.split(":")
    params = {}
    for item in ",".join(rest).split(","):
        if item:
            key, value = item.split("=", 1)
            params[key] = value
    return name, device, params


def main(out, cells):
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    for spec in cells.split():
        name, device, params = parse(spec)
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        made = layout.create_cell(device, "SG13_dev", params)
        if made is None:
            raise SystemExit(f"pcells: SG13_dev has no device {device}")
        top = layout.create_cell(name)
        top.insert(db.CellInstArray(made.cell_index(), db.Trans()))
        layout.flatten(top.cell_index(), -1, True)
        top.write(str(folder / f"{name}.gds"))
        print(f"pcells: {name} = {device} {params}")


main(out, cells)  # noqa: F821  set by klayout's -rd
