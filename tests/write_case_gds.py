"""Layout test cases to GDS."""

import json
import os
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db


def kit_layers():
    # Take the layer numbers from the kit's own layer properties, not from the checker
    path = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            number, datatype = source.split("/")
            layers[name] = (int(number), int(datatype))
    return layers


def write_case(case, layers, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case.get("cell", "TOP"))
    for name, boxes in case.get("shapes", {}).items():
        index = layout.layer(*layers[name])
        for left, bottom, right, top_edge in boxes:
            top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    path = folder / f"{case['name']}.gds"
    layout.write(str(path))
    return path


def main():
    folder = pathlib.Path(sys.argv[-1])
    folder.mkdir(parents=True, exist_ok=True)
    layers = kit_layers()
    for cases_file in sys.argv[1:-1]:
        for case in json.loads(pathlib.Path(cases_file).read_text())["cases"]:
            print(f"writing {write_case(case, layers, folder)}")


if __name__ == "__main__":
    main()
