# Deliberate test fault: one npn drawn with an emitter length outside the
# allowed table. The legal PCell case named by -rd case is written again in
# place under -rd out (default build/bjt), with every device's le set to
# -rd le. The bipolar audit's BJT.LE must catch it.
import importlib.util
import os

import pya

PLACE = os.path.join("tests", "cases", "bjt", "place.py")


def main():
    spec = importlib.util.spec_from_file_location("case_place", PLACE)
    place = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(place)
    name = globals().get("case")
    length = globals().get("le")
    if name not in place.CASES or not length:
        raise RuntimeError("npn_le.py: pass -rd case=NAME of a PCell case and -rd le=LENGTH")
    place.load_kit()
    devices = [device._replace(le=length) for device in place.CASES[name]]
    print(place.build(name, devices, globals().get("out") or os.path.join("build", "bjt")))


main()
