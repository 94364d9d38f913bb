"""Kit PCells for the drawn cells, written to one GDS. Runs under the Python that holds the klayout module."""

import json
import os
import sys

if not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")):
    raise SystemExit("error: PDK_ROOT must name the folder that holds ihp-sg13g2")
KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KLAYOUT, os.path.join(KLAYOUT, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


def main(request, out):
    layout = pya.Layout()
    layout.dbu = 0.001
    for name, pcell, params in json.loads(request):
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"error: the kit has no PCell {pcell}")
        cell = layout.create_cell(name)
        cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans()))
        cell.flatten(True)
    layout.write(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
