# Device table of tessera_bias_1 from its schematic

import argparse
import re
import sys

from study.bias import simulate

LINE = re.compile(r"^(?P<name>[MX]\w+) (?P<nodes>(?:\S+ )+?)(?P<type>sg13_lv_nmos|sg13_lv_pmos|rppd|rhigh)"
                  r"(?P<params>(?: \w+=\S+)+)$")
TYPES = {"sg13_lv_nmos": "NMOS", "sg13_lv_pmos": "PMOS", "rppd": "rppd", "rhigh": "rhigh"}


def micrometres(text):
    if not text.endswith("u"):
        raise ValueError(f"size {text!r} is not in um")
    return float(text[:-1])


def devices(path=simulate.ROOT / "cdl" / "tessera_bias_1.cdl"):
    found = []
    group = None
    for line in path.read_text().splitlines():
        if line.startswith("* "):
            group = line[2:]
            continue
        if not line or line.startswith(("*", ".")):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unparsed schematic line {line!r}")
        params = dict(item.split("=") for item in match.group("params").split())
        found.append({"name": match.group("name"), "type": TYPES[match.group("type")],
                      "nodes": match.group("nodes").split(), "w": micrometres(params["w"]),
                      "l": micrometres(params["l"]), "fingers": int(params.get("ng", 1)),
                      "m": int(params.get("m", 1)), "group": group})
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m study.bias.devices")
    parser.parse_args(argv)
    found = devices()
    rows = ["| Name | Type | Terminals | w (µm) | l (µm) | Fingers | m | Group |", "|---|---|---|---|---|---|---|---|"]
    for device in found:
        rows.append(f"| {device['name']} | {device['type']} | {' '.join(device['nodes'])} | {device['w']:g} "
                    f"| {device['l']:g} | {device['fingers']} | {device['m']} | {device['group']} |")
    print("\n".join(rows))

    # Sum the drawn gate and resistor body areas by kind
    print()
    for kind in TYPES.values():
        area = sum(device["w"] * device["l"] * device["m"] for device in found if device["type"] == kind)
        count = sum(device["m"] for device in found if device["type"] == kind)
        print(f"{kind}: {count} devices, {area:.1f} um2 of gate or body")
    return 0


if __name__ == "__main__":
    sys.exit(main())
