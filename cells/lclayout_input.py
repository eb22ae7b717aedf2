import re
import sys
from pathlib import Path

# lclayout takes any model name that starts with "n" as NMOS, so sg13_lv_nmos
# would be read as PMOS. Its copy of the schematic names the models plainly.
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
DEVICE = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", re.IGNORECASE)


def convert(text, source):
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = DEVICE.match(line.strip())
        if match is None:
            if line.strip()[:1].upper() == "X":
                raise SystemExit(f"{source}:{number}: cannot read device line")
            lines.append(line)
            continue
        name, drain, gate, source_net, bulk, model, parameters = match.groups()
        if model.lower() not in MODELS:
            raise SystemExit(f"{source}:{number}: model {model} is not a kit MOS device")
        kept = [p for p in parameters.split() if p.lower().split("=")[0] in ("w", "l")]
        if len(kept) != 2:
            raise SystemExit(f"{source}:{number}: device {name} needs w and l")
        lines.append(f"M{name} {drain} {gate} {source_net} {bulk} {MODELS[model.lower()]} {' '.join(kept)}")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: lclayout_input.py SCHEMATIC OUTPUT")
    source = Path(sys.argv[1])
    if not source.is_file():
        raise SystemExit(f"{source}: no such schematic")
    Path(sys.argv[2]).write_text(convert(source.read_text(), source))


if __name__ == "__main__":
    main()
